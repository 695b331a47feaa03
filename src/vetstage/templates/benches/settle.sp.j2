{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing,
    its [timing] table. warmup, the conversions before the measured pair, may be given. -#}
{%- import "conversions.j2" as clocking -%}
{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set warmup = warmup | default(2) -%}
{%- set caps, converter = result.capacitors, spec.converter -%}
{#- VCMI as the sizing chose it, or the architecture's own where the sizing has not moved it -#}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
{%- set delta = 2 / units -%}
{%- set gain = caps.ceq_f / caps.feedback_f -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
{%- set select_time = timing.track_ns - timing.early_ns + 10 -%}
{#- elements at +1/2 in the negative and the positive conversion -#}
{%- set codes = {-1: units // 2 + 1, 1: units // 2 - 1} -%}
{%- set signs = [] -%}
{%- for k in range(warmup) %}{% set _ = signs.append(-1 if k % 2 == 0 else 1) %}{% endfor -%}
{%- set _ = signs.append(-1) -%}
{%- set _ = signs.append(1) -%}
{%- set last = signs | length - 1 -%}
{%- set last_start = last * period -%}
{%- set settled_at = last_start + amplify_start + timing.amplify_ns -%}
{%- set final_at = last_start + amplify_start + 2000 -%}
{%- set stop = final_at + 1 -%}
{%- set edge = clocking.edge -%}
* settle: residue settling of the stage, largest positive residue right after the largest negative one
* A residue of 0.85 V is beyond the 0.5 V that ideal comparators leave, as after a comparator
* error of 87.5 mV, which the redundancy absorbs. It is not 1 V, because resamp resets its
* outputs some 20 mV above VCM and the run stops where an output leaves 0.4 V to 1.4 V.
* The selects are thermometer codes of {{ codes[-1] }} and {{ codes[1] }} elements at +1/2, and the input
* is set for the residue.
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vocm_nominal={{ converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ converter.input_common_mode_v }} residue=0.85

* Three sigma of resamp's input offset, as an equal differential shift of the stage input
* referred through (Ceq + CF + Cp)/Ceq. The sigma is 1.65 mV, from op_offset_mv of amp_ac over
* 30 fixed-seed mismatch samples at tt on the schematic (signoff sim signoff/stage.toml amp_ac
* --schematic --samples 30). The reset state that the offset leaves is the reset bench's.
.param offset_sigma=1.65m offset_shift={3 * offset_sigma * {{ "%.6g" % ((caps.ceq_f + caps.feedback_f + caps.parasitic_f) / caps.ceq_f) }}}
.param vin_negative={{ "{residue / %.6g %+.6g + offset_shift}" % (-gain, delta * (codes[-1] - units / 2)) }}
.param vin_positive={{ "{residue / %.6g %+.6g + offset_shift}" % (gain, delta * (codes[1] - units / 2)) }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}
Ibias VDD IBIAS {ibias}

{{ clocking.steady_start(cells.inner(cell)) }}

* {{ warmup }} conversions come before the measured pair, and the last amplify phase is 2 us long
{{ clocking.clocks(signs | length, timing, held=true) }}

{{ cells.source() }}

* input, changed as each conversion starts
{%- for side, half in (("P", "+"), ("N", "-")) %}
Vin{{ side | lower }} source{{ side | lower }} 0 pwl(0 {input_common_mode {{ half }} vin_negative / 2}
{%- for k in range(1, signs | length) if signs[k] != signs[k - 1] %}
{%- set before = "vin_negative" if signs[k - 1] < 0 else "vin_positive" %}
{%- set after = "vin_negative" if signs[k] < 0 else "vin_positive" %}
+ {{ edge(k * period, "{input_common_mode " ~ half ~ " " ~ before ~ " / 2}", "{input_common_mode " ~ half ~ " " ~ after ~ " / 2}") }}
{%- endfor %})
{%- endfor %}

* selects, set {{ select_time - timing.track_ns + timing.early_ns }} ns after PHI1E falls
{%- set levels = [] %}
{%- for i in range(units) %}
{%- set unit = [] %}
{%- for sign in signs %}{% set _ = unit.append("{vdd}" if i < codes[sign] else 0) %}{% endfor %}
{%- set _ = levels.append(unit) %}
{%- endfor %}
{{- clocking.selects(levels, period, select_time) }}

* the DAC term sum Delta_i x_i of the selects, x_i = +-1/2
Bdac dac 0 v='{{ "%.6g" % (delta / 2) }} * (0
{%- for i in range(units) %} + (v(X{{ i }}) > {vdd} / 2 ? 1 : -1){% endfor %})'

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}

{{ cells.dut(cell, units) }}

{{ clocking.accuracy() }}

.control
* The step is bounded at 2 ns, not the 5 ns of power and startup, because the trapezoidal rule's
* error on a decaying residue grows with the square of the step: at 5 ns the settling error of a
* 25 ns first-order stand-in came out 2.3 % below its exact value.
tran 0.5n {{ stop }}n 0 2n
let residue_diff = v(VOUTP) - v(VOUTN)
let input_diff = v(VINP) - v(VINN)
meas tran residue_settled find residue_diff at={{ settled_at }}n
meas tran residue_final find residue_diff at={{ final_at }}n
meas tran input_sampled find input_diff at={{ last_start + timing.track_ns - timing.early_ns }}n
meas tran dac_final find v(dac) at={{ final_at }}n

* output common mode at the end of the last two resets, to show that the CMFB has come in
let common = (v(VOUTP) + v(VOUTN)) / 2
meas tran common_before find common at={{ last_start - period + timing.track_ns - timing.early_ns }}n
meas tran common_last find common at={{ last_start + timing.track_ns - timing.early_ns }}n

* both outputs over the last two amplify phases
let upper = (v(VOUTP) + v(VOUTN)) / 2 + abs(v(VOUTP) - v(VOUTN)) / 2
let lower = (v(VOUTP) + v(VOUTN)) / 2 - abs(v(VOUTP) - v(VOUTN)) / 2
{%- for phase, (start, end) in {"first": (last_start - period + amplify_start, last_start - period + amplify_start + timing.amplify_ns), "last": (last_start + amplify_start, stop)}.items() %}
meas tran high_{{ phase }} max upper from={{ start }}n to={{ end }}n
meas tran low_{{ phase }} min lower from={{ start }}n to={{ end }}n
{%- endfor %}
let output_high = (high_first + high_last) / 2 + abs(high_first - high_last) / 2
let output_low = (low_first + low_last) / 2 - abs(low_first - low_last) / 2

let settling_error_pct = abs(residue_settled - residue_final) / {{ converter.full_scale_v }} * 100
let expected_residue = {{ "%.6g" % gain }} * (input_sampled - dac_final)
let gain_error_pct = (residue_final - expected_residue) / expected_residue * 100
echo "settling_error_pct = $&settling_error_pct"
echo "final_residue_v = $&residue_final"
echo "expected_residue_v = $&expected_residue"
echo "gain_error_pct = $&gain_error_pct"
echo "output_high_v = $&output_high"
echo "output_low_v = $&output_low"
let common_step_mv = (common_last - common_before) * 1000
echo "reset_common_mode_v = $&common_last"
echo "common_mode_step_mv = $&common_step_mv"

* A clipped or cancelled residue also settles, so the final value is held to the stimulus.
if abs(residue_final - expected_residue) > 0.01 * abs(expected_residue)
  echo "Error: residue after 2 us more than 1 % from gA (Vin - sum Delta_i x_i)"
end
if output_low < 0.4 | output_high > 1.4
  echo "Error: output outside 0.4 V to 1.4 V in the last two amplify phases"
end
if abs(common_step_mv) > 1
  echo "Error: output common mode still moving by more than 1 mV per conversion"
end
.endc
.end
