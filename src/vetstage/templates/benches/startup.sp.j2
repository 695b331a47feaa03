{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing,
    its [timing] table. conversions, the limit of the run, may be given. -#}
{%- import "conversions.j2" as clocking -%}
{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set conversions = conversions | default(24) -%}
{%- set caps, converter = result.capacitors, spec.converter -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
{%- set delta = 2 / units -%}
{%- set gain = caps.ceq_f / caps.feedback_f -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set sampled_at = timing.track_ns - timing.early_ns -%}
{%- set select_time = timing.track_ns - timing.early_ns + 10 -%}
{#- elements at +1/2 in the negative and the positive conversion, as in settle -#}
{%- set codes = {-1: units // 2 + 1, 1: units // 2 - 1} -%}
{%- set signs = [] -%}
{%- for k in range(conversions) %}{% set _ = signs.append(-1 if k % 2 == 0 else 1) %}{% endfor -%}
{%- set edge = clocking.edge -%}
* startup: the stage from its plain operating point, where the CMFB holds no charge and the outputs sit near 0 V
* Alternating residues of 0.85 V as in settle, over a limit of {{ conversions }} conversions. The output
* common mode at the end of each reset must come to rest, stepping by less than 1 mV per conversion,
* within that limit.
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vocm_nominal={{ converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ converter.input_common_mode_v }} residue=0.85
.param vin_negative={{ "{residue / %.6g %+.6g}" % (-gain, delta * (codes[-1] - units / 2)) }}
.param vin_positive={{ "{residue / %.6g %+.6g}" % (gain, delta * (codes[1] - units / 2)) }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}
Ibias VDD IBIAS {ibias}

{{ clocking.clocks(conversions, timing) }}

{{ cells.source() }}

* input, changed as each conversion starts
{%- for side, half in (("P", "+"), ("N", "-")) %}
Vin{{ side | lower }} source{{ side | lower }} 0 pwl(0 {input_common_mode {{ half }} vin_negative / 2}
{%- for k in range(1, conversions) %}
{%- set before = "vin_negative" if signs[k - 1] < 0 else "vin_positive" %}
{%- set after = "vin_negative" if signs[k] < 0 else "vin_positive" %}
+ {{ edge(k * period, "{input_common_mode " ~ half ~ " " ~ before ~ " / 2}", "{input_common_mode " ~ half ~ " " ~ after ~ " / 2}") }}
{%- endfor %})
{%- endfor %}

* selects, set {{ select_time - sampled_at }} ns after PHI1E falls
{%- set levels = [] %}
{%- for i in range(units) %}
{%- set unit = [] %}
{%- for sign in signs %}{% set _ = unit.append("{vdd}" if i < codes[sign] else 0) %}{% endfor %}
{%- set _ = levels.append(unit) %}
{%- endfor %}
{{- clocking.selects(levels, period, select_time) }}

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}

{{ cells.dut(cell, units) }}

{{ clocking.accuracy() }}

.control
tran 0.5n {{ conversions * period }}n 0 5n

* output common mode at the end of every reset
let common = (v(VOUTP) + v(VOUTN)) / 2
{%- for k in range(conversions) %}
meas tran common_{{ k }} find common at={{ k * period + sampled_at }}n
{%- endfor %}
meas tran start_common find common at=0
echo "start_common_mode_v = $&start_common"

* The first conversion from which on every step stays below 1 mV. One past the limit means that
* the common mode never came to rest.
let startup_conversions = {{ conversions + 1 }}
let resting = 1
{%- for k in range(conversions - 1, 0, -1) %}
let common_step = abs(common_{{ k }} - common_{{ k - 1 }}) * 1000
{%- if k == conversions - 1 %}
let last_step_mv = common_step
{%- endif %}
if resting = 1
  if common_step < 1
    let startup_conversions = {{ k }}
  else
    let resting = 0
  end
end
{%- endfor %}
let rest = startup_conversions
echo "startup_conversions = $&rest"
echo "startup_step_mv = $&last_step_mv"
echo "startup_common_mode_v = $&common_{{ conversions - 1 }}"
.endc
.end
