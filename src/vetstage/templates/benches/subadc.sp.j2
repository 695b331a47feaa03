{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. The
    subadc cell on its sized ladder, first over a run of conversions and then in a trip-point search
    of the comparators that can be the row's slowest. -#}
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
{#- Every run starts at the end of a phase 2, whose state the operating point holds, and the first
    conversion starts one gap later -#}
{%- set amplify_end = 20 -%}
{%- set first = amplify_end + timing.gap_ns -%}
{%- set window_start = first + warmup * period - timing.gap_ns / 2 -%}
{%- set window_end = window_start + measured * period -%}
{%- set first_input = inputs[(0 - warmup) % measured] * step -%}
{%- set decide = first + timing.track_ns - timing.early_ns -%}
{%- set search_end = first + timing.track_ns + timing.gap_ns -%}
{#- the ends of the row and its middle, whose taps see the largest ladder resistance -#}
{%- set searched = searched | default([1, middle, count]) | unique | sort -%}
{%- set bracket = 20 -%}
{%- set trials = 10 -%}
{%- macro edge(time, before, after) -%}
{{ "%g" % (time - 0.5) }}n {{ before }} {{ "%g" % (time + 0.5) }}n {{ after }}
{%- endmacro -%}

{#- sizing against the row -#}
{%- if ladder.taps | length != count %}{{ fail("the sizing's ladder has %d thresholds, but the stage has %d comparators" % (ladder.taps | length, count)) }}{% endif -%}
{%- if ladder.taps | map(attribute=0) | sort | list != range(1, count + 1) | list %}{{ fail("the ladder's thresholds are numbered %s, not 1 to %d" % (ladder.taps | map(attribute=0) | sort | join(" "), count)) }}{% endif -%}
{%- for k, p_tap, n_tap in ladder.taps %}
{%- set wanted = (k - middle) * step %}
{%- set given = (p_tap - n_tap) * vr / ladder.segments %}
{%- if not (0 <= n_tap <= ladder.segments and 0 <= p_tap <= ladder.segments) or p_tap + n_tap != ladder.segments or (given - wanted) | abs > 1e-9 %}
{{- fail("comparator %d takes taps %d and %d, %g mV apart, but its threshold is %g mV at the middle of the %d-segment ladder" % (k, p_tap, n_tap, given * 1000, wanted * 1000, ladder.segments)) }}
{%- endif %}
{%- endfor -%}
* subadc: {{ count }} comparators on the {{ ladder.segments }}-segment ladder over {{ measured }} conversions, and the row's decision time
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vcm={{ converter.output_common_mode_v }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}

* input, stepped as each conversion starts, in threshold steps
{%- for side, half in (("p", 0.5), ("n", -0.5)) %}
Vin{{ side }} step{{ side }} 0 pwl(0 {{ "{vcm%+.6g}" % (half * first_input) }}
{%- for k in range(1, conversions) %}
{%- set before, after = inputs[(k - 1 - warmup) % measured], inputs[(k - warmup) % measured] %}
{%- if before != after %}
+ {{ edge(first + k * period, "{vcm%+.6g}" % (half * before * step), "{vcm%+.6g}" % (half * after * step)) }}
{%- endif %}
{%- endfor %})
{%- endfor %}

* the search's overdrive on top, 0 V in the run of conversions
Vover over 0 0
Einp VINP stepp over 0 0.5
Einn VINN stepn over 0 -0.5

* clocks, each with its complement
{%- for name, fall in (("PHI1", timing.track_ns), ("PHI1E", timing.track_ns - timing.early_ns)) %}
{%- for suffix, high, low in (("", "{vdd}", 0), ("B", 0, "{vdd}")) if name == "PHI1" or suffix == "" %}
V{{ name | lower }}{{ suffix | lower }} {{ name }}{{ suffix }} 0 pwl(0 {{ low }}
{%- for k in range(conversions) %}
+ {{ edge(first + k * period, low, high) }} {{ edge(first + k * period + fall, high, low) }}
{%- endfor %})
{%- endfor %}
{%- endfor %}
{%- for suffix, high, low in (("", "{vdd}", 0), ("B", 0, "{vdd}")) %}
Vphi2{{ suffix | lower }} PHI2{{ suffix }} 0 pwl(0 {{ high }} {{ edge(amplify_end, high, low) }}
{%- for k in range(conversions) %}
+ {{ edge(first + k * period + amplify_start, low, high) }} {{ edge(first + k * period + amplify_start + timing.amplify_ns, high, low) }}
{%- endfor %})
{%- endfor %}

Xdut VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B {% for k in range(count) %}D{{ k }} {% endfor %}VDD VSS subadc

* every run starts with each latch holding a low decision
.ic{% for k in range(count) %} v(D{{ k }})=0{% endfor %}
.options trtol=1

.control
tran 0.5n {{ "%g" % (first + conversions * period) }}n 0 2n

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
meas tran rest_{{ index }} find v(xdut.tap{{ index }}) at=0
let ideal_error = abs(rest_{{ index }} - {{ "%.9g" % (converter.reference_low_v + index * vr / ladder.segments) }}) * 1000
let tap_dc_error_mv = (tap_dc_error_mv + ideal_error) / 2 + abs(tap_dc_error_mv - ideal_error) / 2
{%- for c in range(warmup, conversions) %}
meas tran at_{{ index }}_{{ c }} find v(xdut.tap{{ index }}) at={{ "%g" % (first + c * period + amplify_start + timing.amplify_ns - 0.5) }}n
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
meas tran d_{{ k }}_{{ c }} find v(D{{ k - 1 }}) at={{ "%g" % (first + c * period + amplify_start + timing.amplify_ns / 2) }}n
let decision_errors = decision_errors + {{ "(d_%d_%d lt half)" % (k, c) if vin > k - middle else "(d_%d_%d gt half)" % (k, c) }}
{%- endfor %}
{%- endfor %}
echo "decision_errors = $&decision_errors"
destroy all

* Row decision time. The trip point of each comparator searched is found by a binary search over
* +-{{ bracket }} mV about its threshold ({{ trials }} trials leave {{ "%.3g" % (2 * bracket / 2 ** trials) }} mV), each trial one conversion from
* rest, and its decision time is taken from PHI1E falling to its D rising 1 mV past the trip point.
let row_slowest = 0
let row_inside = 1
{%- for k in searched %}
{%- set shift = (k - middle) * step - first_input %}

* comparator {{ k }}, threshold {{ "%g" % ((k - middle) * step * 1000) }} mV
let low = -{{ bracket / 1000 }}
let high = {{ bracket / 1000 }}
let shift = {{ "%.9g" % shift }}
{%- for trial in range(trials) %}
let middle = (low + high) / 2
let over = middle + shift
alter vover dc = $&over
tran 0.1n {{ search_end }}n 0 5n
meas tran decision_{{ k }}_{{ trial }} find v(D{{ k - 1 }}) at={{ search_end - 1 }}n
meas tran supply_{{ k }}_{{ trial }} find v(VDD) at={{ search_end - 1 }}n
if decision_{{ k }}_{{ trial }} > supply_{{ k }}_{{ trial }} / 2
  let high = middle
else
  let low = middle
end
destroy all
{%- endfor %}
* a trip point at the bracket's edge prints no figure, so the run gives no value
if low <= -{{ bracket / 1000 }} | high >= {{ bracket / 1000 }}
  echo "Error: comparator {{ k }} trips outside +-{{ bracket }} mV of its threshold"
  let row_inside = 0
else
  let row_offset_k{{ k }}_mv = (low + high) / 2 * 1000
  echo "row_offset_k{{ k }}_mv = $&row_offset_k{{ k }}_mv"
  let over = (low + high) / 2 + 1m + shift
  alter vover dc = $&over
  tran 0.1n {{ search_end }}n 0 5n
  meas tran supply_{{ k }} find v(VDD) at={{ decide - 10 }}n
  let half = supply_{{ k }} / 2
  meas tran clocked_{{ k }} when v(PHI1E)=half fall=1 from={{ decide - 10 }}n
  meas tran decided_{{ k }} when v(D{{ k - 1 }})=half rise=1 from={{ decide - 1 }}n
  let row_decision_k{{ k }}_ns = (decided_{{ k }} - clocked_{{ k }}) * 1e9
  echo "row_decision_k{{ k }}_ns = $&row_decision_k{{ k }}_ns"
  let row_slowest = (row_slowest + row_decision_k{{ k }}_ns) / 2 + abs(row_slowest - row_decision_k{{ k }}_ns) / 2
  destroy all
end
{%- endfor %}
if row_inside
  echo "row_decision_ns = $&row_slowest"
end
.endc
.end
