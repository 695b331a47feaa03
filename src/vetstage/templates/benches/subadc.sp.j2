{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. The row
    of comparators on the sized ladder, each comparator the cell that signoff supplies. -#}
{%- set converter, stage, ladder = spec.converter, spec.stage, result.ladder -%}
{%- set count = stage.comparators -%}
{%- set step = converter.full_scale_v / (count + 1) -%}
{%- set middle = (count + 1) // 2 -%}
{%- set vr = converter.reference_high_v - converter.reference_low_v -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
{%- set warmup = warmup | default(2) -%}
{#- inputs half a threshold step from the nearest threshold, alternating in sign, so every bottom
    plate swings far when it returns to its tap -#}
{%- set inputs = inputs | default([7.5, -7.5, 3.5, -3.5, 0.5, -0.5, 5.5, -5.5]) -%}
{%- set measured = inputs | length -%}
{%- set conversions = warmup + measured -%}
{%- set window_start = warmup * period - timing.gap_ns / 2 -%}
{%- set window_end = window_start + measured * period -%}
{%- macro edge(time, before, after) -%}
{{ "%g" % (time - 0.5) }}n {{ before }} {{ "%g" % (time + 0.5) }}n {{ after }}
{%- endmacro -%}
{%- macro tap(index) -%}
{{ "VREFN" if index == 0 else ("VREFP" if index == ladder.segments else "tap%d" % index) }}
{%- endmacro -%}
* subadc: {{ count }} comparators on the {{ ladder.segments }}-segment ladder over {{ measured }} conversions
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vcm={{ converter.output_common_mode_v }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}

* ladder, tap j sits j segments above VREFN
{%- for j in range(ladder.segments) %}
XR{{ j }} {{ tap(j) }} {{ tap(j + 1) }} VSS sky130_fd_pr__res_high_po_0p35 L={{ "%g" % ladder.segment_length_um }} mult=1 m=1
{%- endfor %}

* input, stepped as each conversion starts, in threshold steps
{%- for side, half in (("p", 0.5), ("n", -0.5)) %}
Vin{{ side }} VIN{{ side | upper }} 0 pwl(0 {{ "{vcm%+.6g}" % (half * inputs[(0 - warmup) % measured] * step) }}
{%- for k in range(1, conversions) %}
{%- set before, after = inputs[(k - 1 - warmup) % measured], inputs[(k - warmup) % measured] %}
{%- if before != after %}
+ {{ edge(k * period, "{vcm%+.6g}" % (half * before * step), "{vcm%+.6g}" % (half * after * step)) }}
{%- endif %}
{%- endfor %})
{%- endfor %}

* clocks, each with its complement
{%- for name, fall in (("PHI1", timing.track_ns), ("PHI1E", timing.track_ns - timing.early_ns)) %}
{%- for suffix, high, low in (("", "{vdd}", 0), ("B", 0, "{vdd}")) if name == "PHI1" or suffix == "" %}
V{{ name | lower }}{{ suffix | lower }} {{ name }}{{ suffix }} 0 pwl(0 {{ high }}
{%- for k in range(conversions) %}
+ {% if k > 0 %}{{ edge(k * period, low, high) }} {% endif %}{{ edge(k * period + fall, high, low) }}
{%- endfor %})
{%- endfor %}
{%- endfor %}
{%- for suffix, high, low in (("", "{vdd}", 0), ("B", 0, "{vdd}")) %}
Vphi2{{ suffix | lower }} PHI2{{ suffix }} 0 pwl(0 {{ low }}
{%- for k in range(conversions) %}
+ {{ edge(k * period + amplify_start, low, high) }} {{ edge(k * period + amplify_start + timing.amplify_ns, high, low) }}
{%- endfor %})
{%- endfor %}

* comparator k compares with (k - {{ middle }}) steps; the outermost is the cell under test
{%- for k, p_tap, n_tap in ladder.taps %}
{{ "Xdut" if k == count else "Xc%d" % k }} VINP VINN {{ tap(p_tap) }} {{ tap(n_tap) }} VCM PHI1 PHI1B PHI1E PHI2 PHI2B D{{ k - 1 }} VDD VSS comparator
{%- endfor %}
.options trtol=1

.control
tran 0.5n {{ "%g" % (conversions * period) }}n 0 2n

* currents over the measured conversions, which start and end in the middle of a gap
{%- for source, figure in (("Vdd", "comparators"), ("Vrefp", "ladder"), ("Vrefn", "ladder_return"), ("Vcm", "vcm")) %}
meas tran {{ figure }}_average avg i({{ source }}) from={{ "%g" % window_start }}n to={{ "%g" % window_end }}n
let {{ figure }}_ua = -{{ figure }}_average * 1e6
echo "{{ figure }}_ua = $&{{ figure }}_ua"
{%- endfor %}

* The clock sources stand for the stage's buffers, which draw from VDD the charge that they
* deliver into the gates, so only the current they deliver counts.
let clocks_ua = 0
{%- for source in ("Vphi1", "Vphi1b", "Vphi1e", "Vphi2", "Vphi2b") %}
let delivered = (abs(i({{ source }})) - i({{ source }})) / 2
meas tran {{ source | lower }}_average avg delivered from={{ "%g" % window_start }}n to={{ "%g" % window_end }}n
let clocks_ua = clocks_ua + {{ source | lower }}_average * 1e6
{%- endfor %}
echo "clocks_ua = $&clocks_ua"
let row_ua = comparators_ua + clocks_ua
echo "row_ua = $&row_ua"
let subadc_ua = abs(row_ua) + abs(ladder_ua) + abs(ladder_return_ua) + abs(vcm_ua)
echo "subadc_ua = $&subadc_ua"

* Every tap that a comparator takes, against its own value at the operating point, when PHI2
* falls and the threshold capacitors keep it; and against the ladder's ideal division.
{%- set used = [] %}
{%- for k, p_tap, n_tap in ladder.taps %}{% for index in (p_tap, n_tap) %}{% if index not in used and 0 < index < ladder.segments %}{% set _ = used.append(index) %}{% endif %}{% endfor %}{% endfor %}
let tap_error_mv = 0
let tap_dc_error_mv = 0
{%- for index in used | sort %}
meas tran rest_{{ index }} find v(tap{{ index }}) at=0
let ideal_error = abs(rest_{{ index }} - {{ "%.9g" % (converter.reference_low_v + index * vr / ladder.segments) }}) * 1000
let tap_dc_error_mv = (tap_dc_error_mv + ideal_error) / 2 + abs(tap_dc_error_mv - ideal_error) / 2
{%- for c in range(warmup, conversions) %}
meas tran at_{{ index }}_{{ c }} find v(tap{{ index }}) at={{ "%g" % (c * period + amplify_start + timing.amplify_ns - 0.5) }}n
let error = abs(at_{{ index }}_{{ c }} - rest_{{ index }}) * 1000
let tap_error_mv = (tap_error_mv + error) / 2 + abs(tap_error_mv - error) / 2
{%- endfor %}
{%- endfor %}
echo "tap_error_mv = $&tap_error_mv"
echo "tap_dc_error_mv = $&tap_dc_error_mv"

* decisions in the middle of each phase 2 against the thresholds: D(k-1) high when the input
* lies above (k - {{ middle }}) steps
meas tran supply find v(VDD) at=0
let half = supply / 2
let decision_errors = 0
{%- for c in range(warmup, conversions) %}
{%- set vin = inputs[(c - warmup) % measured] %}
{%- for k, p_tap, n_tap in ladder.taps %}
meas tran d_{{ k }}_{{ c }} find v(D{{ k - 1 }}) at={{ "%g" % (c * period + amplify_start + timing.amplify_ns / 2) }}n
let decision_errors = decision_errors + {{ "(d_%d_%d lt half)" % (k, c) if vin > k - middle else "(d_%d_%d gt half)" % (k, c) }}
{%- endfor %}
{%- endfor %}
echo "decision_errors = $&decision_errors"
.endc
.end
