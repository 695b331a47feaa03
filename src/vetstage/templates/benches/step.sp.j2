{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing,
    its [timing] table. warmup, the alternating full-scale conversions before the measured ones, may be given. -#}
{%- import "conversions.j2" as clocking -%}
{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set warmup = warmup | default(12) -%}
{%- set caps, converter = result.capacitors, spec.converter -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
{%- set delta = 2 / units -%}
{%- set gain = caps.ceq_f / caps.feedback_f -%}
{%- set full = converter.full_scale_v / 2 -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
{%- set sampled_at = timing.track_ns - timing.early_ns -%}
{%- set select_time = sampled_at + 10 -%}
{#- inputs and their elements at +1/2: the full-scale ends, which leave residues of +-gA Delta, and
    the input one step up from the middle, which leaves +gA Delta after the middle code -#}
{%- set inputs = {"high": (full, units - 1), "low": (-full, 1), "small": (delta, units // 2)} -%}
{%- set sequence = [] -%}
{%- for k in range(warmup) %}{% set _ = sequence.append("high" if k % 2 == 0 else "low") %}{% endfor -%}
{%- if sequence[-1] != "low" %}{{ fail("step needs an even warm-up that ends on the low input") }}{% endif -%}
{#- each case once after the step and once after itself -#}
{%- set cases = [("rise", "high"), ("fall", "low"), ("small", "small")] -%}
{%- for _, input in cases %}{% set _ = sequence.extend([input, input]) %}{% endfor -%}
{%- set count = sequence | length -%}
{%- set stop = (count - 1) * period + amplify_start + timing.amplify_ns + 5 -%}
{%- set edge = clocking.edge -%}
* step: what a full-scale input step leaves in the next residue
* {{ warmup }} conversions alternate the full-scale inputs, so that every bottom plate moves by about
* 1 V when phase 1 begins. Then each case is converted right after its step and once more after
* itself, and the difference of the two residues over gA is the step's share, referred to the input.
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vocm_nominal={{ converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ converter.input_common_mode_v }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}
Ibias VDD IBIAS {ibias}

{{ clocking.steady_start(cells.inner(cell)) }}

{{ clocking.clocks(count, timing) }}

{{ cells.source() }}

* input, changed as each conversion starts
{%- for side, half in (("P", 0.5), ("N", -0.5)) %}
Vin{{ side | lower }} source{{ side | lower }} 0 pwl(0 {{ "{input_common_mode %+.6g}" % (half * inputs[sequence[0]][0]) }}
{%- for k in range(1, count) if sequence[k] != sequence[k - 1] %}
+ {{ edge(k * period, "{input_common_mode %+.6g}" % (half * inputs[sequence[k - 1]][0]), "{input_common_mode %+.6g}" % (half * inputs[sequence[k]][0])) }}
{%- endfor %})
{%- endfor %}

* selects, set {{ select_time - sampled_at }} ns after PHI1E falls
{%- set levels = [] %}
{%- for i in range(units) %}
{%- set unit = [] %}
{%- for input in sequence %}{% set _ = unit.append("{vdd}" if i < inputs[input][1] else 0) %}{% endfor %}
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
tran 0.5n {{ stop }}n 0 2n
let residue_diff = v(VOUTP) - v(VOUTN)
let input_diff = v(VINP) - v(VINN)

* residues at the end of each measured amplify phase, 1 ns before PHI2 starts to fall
{%- for name, _ in cases %}
{%- set first = warmup + 2 * loop.index0 %}
{%- for after, k in (("step", first), ("same", first + 1)) %}
meas tran {{ name }}_{{ after }} find residue_diff at={{ k * period + amplify_start + timing.amplify_ns - 1.5 }}n
meas tran {{ name }}_{{ after }}_input find input_diff at={{ k * period + sampled_at }}n
meas tran {{ name }}_{{ after }}_dac find v(dac) at={{ k * period + amplify_start + timing.amplify_ns - 1.5 }}n
{%- endfor %}
let step_{{ name }}_mv = ({{ name }}_step - {{ name }}_same) / {{ "%.6g" % gain }} * 1000
echo "step_{{ name }}_mv = $&step_{{ name }}_mv"
echo "{{ name }}_residue_v = $&{{ name }}_same"

* The residue after itself is held to the stimulus, so that a clipped or cancelled residue,
* which would repeat itself, does not pass as a small difference.
let expected_{{ name }} = {{ "%.6g" % gain }} * ({{ name }}_same_input - {{ name }}_same_dac)
if abs({{ name }}_same - expected_{{ name }}) > 0.01 * abs(expected_{{ name }})
  echo "Error: {{ name }} residue after itself more than 1 % from gA (Vin - sum Delta_i x_i)"
end
{%- endfor %}

* the largest of the three, as the greater of each pair
let larger = (abs(step_rise_mv) + abs(step_fall_mv)) / 2 + abs(abs(step_rise_mv) - abs(step_fall_mv)) / 2
let step_error_mv = (larger + abs(step_small_mv)) / 2 + abs(larger - abs(step_small_mv)) / 2
echo "step_error_mv = $&step_error_mv"
.endc
.end
