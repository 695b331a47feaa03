{#- Render context: result, spec, timing as for the benches; header and netlist, the files of the
    run's models and cells; cell, the DUT ("mdac" or "stage"); units, the DAC elements of a side. -#}
{%- import "benches/conversions.j2" as clocking -%}
{%- import "benches/cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set warmup = 2 -%}
{%- set converter = spec.converter -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
{%- set select_time = timing.track_ns - timing.early_ns + 10 -%}
{#- the reference pattern with every select low, then each select high alone -#}
{%- set names = ["low"] * (warmup + 1) -%}
{%- for index in range(units) %}{% set _ = names.append("x" ~ index) %}{% endfor -%}
{%- set conversions = names | length -%}
* weights_transient: DAC step sizes of the stage, one conversion per select pattern
* The input sits at -1 + 2/{{ units }} of the reference, so the residue is near zero with one select
* high and one step with none. {{ warmup }} conversions with every select low come first.
.include {{ header }}
.include {{ netlist }}
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vocm_nominal={{ converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ converter.input_common_mode_v }}
.param vin={{ "%.6g" % ((-1 + 2 / units) * (converter.reference_high_v - converter.reference_low_v)) }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}
Ibias VDD IBIAS {ibias}
Vinp sourcep 0 {input_common_mode + vin / 2}
Vinn sourcen 0 {input_common_mode - vin / 2}
{{ cells.source() }}

{{ clocking.steady_start(cells.inner(cell)) }}

{{ clocking.clocks(conversions, timing) }}

{{ clocking.accuracy() }}
* A step's share of the residue is read to a few microvolts, well below what the default reltol
* holds: with the defaults the summing-node transmission gate of 63d221b put element 0 0.55 sigma
* from the .ac weights on mismatch seed 1 at tt, with trtol = 1 0.13 sigma, and with both 0.009.
.options reltol=1e-4

* selects, set {{ select_time - timing.track_ns + timing.early_ns }} ns after PHI1E falls
{%- set levels = [] %}
{%- for index in range(units) %}
{%- set unit = [] %}
{%- for name in names %}{% set _ = unit.append("{vdd}" if name == "x" ~ index else 0) %}{% endfor %}
{%- set _ = levels.append(unit) %}
{%- endfor %}
{{- clocking.selects(levels, period, select_time) }}

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}

{{ cells.dut(cell, units) }}

.control
set numdgt=12
tran 0.5n {{ conversions * period }}n

* each residue as PHI2 starts to fall at the end of its amplify phase
let residue = v(VOUTP) - v(VOUTN)
{%- for k in range(warmup, conversions) %}
meas tran residue_{{ names[k] }} find residue at={{ "%g" % (k * period + amplify_start + timing.amplify_ns - 0.5) }}n
{%- endfor %}
print residue_low{% for index in range(units) %} residue_x{{ index }}{% endfor %}
.endc
.end
