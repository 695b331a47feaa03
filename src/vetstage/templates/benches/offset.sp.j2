{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. -#}
{%- set converter, stage = spec.converter, spec.stage -%}
{%- set step = converter.full_scale_v / (stage.comparators + 1) -%}
{%- set threshold = (stage.comparators - (stage.comparators + 1) / 2) * step -%}
{%- set tap_ohm = result.ladder.corners.values() | map(attribute="largest_tap_ohm") | max -%}
{%- set bracket = 40 -%}
{%- set trials = 11 -%}
{#- The run starts at the end of a phase 2, whose state the operating point holds already -#}
{%- set amplify_end = 20 -%}
{%- set track_start = amplify_end + timing.gap_ns -%}
{%- set decide = track_start + timing.track_ns - timing.early_ns -%}
{%- set track_end = track_start + timing.track_ns -%}
{%- set second_start = track_end + timing.gap_ns -%}
{%- set second_end = second_start + timing.amplify_ns -%}
{%- set next_track = second_end + timing.gap_ns -%}
{%- macro edge(time, before, after) -%}
{{ "%g" % (time - 0.5) }}n {{ before }} {{ "%g" % (time + 0.5) }}n {{ after }}
{%- endmacro -%}
* offset: trip point of the comparator at its outermost threshold, k = {{ stage.comparators }} ({{ "%g" % threshold }} V)
.param vcm={{ converter.output_common_mode_v }} threshold={{ "%g" % threshold }}
* the largest source resistance of the sized ladder, at its middle tap and slowest corner
.param tap_ohm={{ "%g" % tap_ohm }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vcm}

* the threshold for the control block, where signoff's later .param threshold also reaches
.csparam threshold_v={threshold}

* threshold taps through the ladder's resistance
Vtapp tapp 0 {vcm + threshold / 2}
Vtapn tapn 0 {vcm - threshold / 2}
Rtapp tapp REFP {tap_ohm}
Rtapn tapn REFN {tap_ohm}

* input: the threshold plus the overdrive that the search alters
Vover over 0 0
Einp VINP 0 vol='vcm + (threshold + v(over)) / 2'
Einn VINN 0 vol='vcm - (threshold + v(over)) / 2'

* the end of phase 2 until {{ amplify_end }} ns, phase 1 from {{ track_start }} ns with PHI1E falling at {{ decide }} ns,
* and phase 2 again from {{ second_start }} ns for the kickback run
Vphi2 PHI2 0 pwl(0 {vdd} {{ edge(amplify_end, "{vdd}", 0) }} {{ edge(second_start, 0, "{vdd}") }} {{ edge(second_end, "{vdd}", 0) }})
Vphi2b PHI2B 0 pwl(0 0 {{ edge(amplify_end, 0, "{vdd}") }} {{ edge(second_start, "{vdd}", 0) }} {{ edge(second_end, 0, "{vdd}") }})
Vphi1 PHI1 0 pwl(0 0 {{ edge(track_start, 0, "{vdd}") }} {{ edge(track_end, "{vdd}", 0) }} {{ edge(next_track, 0, "{vdd}") }})
Vphi1b PHI1B 0 pwl(0 {vdd} {{ edge(track_start, "{vdd}", 0) }} {{ edge(track_end, 0, "{vdd}") }} {{ edge(next_track, "{vdd}", 0) }})
Vphi1e PHI1E 0 pwl(0 0 {{ edge(track_start, 0, "{vdd}") }} {{ edge(decide, "{vdd}", 0) }} {{ edge(next_track, 0, "{vdd}") }})

Xdut VINP VINN REFP REFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D VDD VSS comparator

* every run starts with the latch holding a low decision
.ic v(D)=0 v(xdut.db)={vdd}
.options trtol=1

.control
* binary search over +-{{ bracket }} mV: {{ trials }} trials leave {{ "%.3g" % (2 * bracket / 2 ** trials) }} mV
let low = -{{ bracket / 1000 }}
let high = {{ bracket / 1000 }}
{%- for trial in range(trials) %}
let middle = (low + high) / 2
alter vover dc = $&middle
tran 0.1n {{ track_end + timing.gap_ns }}n 0 5n
meas tran decision_{{ trial }} find v(D) at={{ track_end + timing.gap_ns - 1 }}n
meas tran supply_{{ trial }} find v(VDD) at={{ track_end + timing.gap_ns - 1 }}n
if decision_{{ trial }} > supply_{{ trial }} / 2
  let high = middle
else
  let low = middle
end
destroy all
{%- endfor %}
* a trip point at the bracket's edge prints no figure, so the run gives no value
let offset_mv = (low + high) / 2 * 1000
if low <= -{{ bracket / 1000 }} | high >= {{ bracket / 1000 }}
  echo "Error: the trip point lies outside +-{{ bracket }} mV"
else
  echo "offset_mv = $&offset_mv"
end

* decision time for 1 mV above the trip point, PHI1E falling to D rising
let middle = (low + high) / 2 + 1m
alter vover dc = $&middle
tran 0.1n {{ track_end + timing.gap_ns }}n 0 5n
meas tran supply find v(VDD) at={{ decide }}n
let half = supply / 2
meas tran decided when v(D)=$&half rise=1 from={{ decide - 1 }}n
let decision_ns = (decided - {{ decide }}n) * 1e9
echo "decision_ns = $&decision_ns"
destroy all

* kickback: a full-scale input the other way swings the bottom plates furthest when they
* return to the taps, and the taps must be back when phase 1 takes the threshold. The input
* is the threshold plus the overdrive, so the overdrive takes the threshold of the run.
let middle = -{{ "%g" % (converter.full_scale_v / 2) }} - threshold_v
alter vover dc = $&middle
tran 0.1n {{ next_track + 1 }}n 0 5n
let errorp = abs(v(REFP) - v(tapp))
let errorn = abs(v(REFN) - v(tapn))
meas tran kickp find errorp at={{ next_track - 1 }}n
meas tran kickn find errorn at={{ next_track - 1 }}n
meas tran peakp max errorp from={{ track_end }}n to={{ next_track }}n
meas tran peakn max errorn from={{ track_end }}n to={{ next_track }}n
let kickback_mv = 1000 * ((kickp + kickn) / 2 + abs(kickp - kickn) / 2)
let tap_peak_mv = 1000 * ((peakp + peakn) / 2 + abs(peakp - peakn) / 2)
echo "kickback_mv = $&kickback_mv"
echo "tap_peak_mv = $&tap_peak_mv"
.endc
.end
