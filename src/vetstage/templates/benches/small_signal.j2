{#- Pieces of the stage's small-signal testbenches (noise, psrr, gain), which linearise the stage
    in one phase. Render context as for the benches: result, spec and timing. -#}

{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set inner = cells.inner(cell) -%}

{%- macro parameters(result, spec) -%}
.param vrefp={{ spec.converter.reference_high_v }} vrefn={{ spec.converter.reference_low_v }} vocm_nominal={{ spec.converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ spec.converter.input_common_mode_v }}
{%- endmacro %}

{#- track = 1 holds the stage in phase 1, track = 0 in phase 2; supply_ac, reference_ac and input_ac
    are the small-signal drives of VDD, of the reference pair and of VINP -#}
{%- macro sources(units, high) -%}
Vdd VDD 0 dc {vdd} ac {supply_ac}
Vss VSS 0 0
Vrefp VREFP 0 dc {vrefp} ac {reference_ac / 2}
Vrefn VREFN 0 dc {vrefn} ac {reference_ac / 2} 180
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}
Ibias VDD IBIAS {ibias}
Vinp sourcep 0 dc {input_common_mode} ac {input_ac}
Vinn sourcen 0 {input_common_mode}
{{ cells.source() }}

Vphi1 PHI1 0 {track * vdd}
Vphi1e PHI1E 0 {track * vdd}
Vphi2 PHI2 0 {(1 - track) * vdd}

* selects: X0 to X{{ high - 1 }} high
{%- for i in range(units) %}
Vx{{ i }} X{{ i }} 0 {{ "{vdd}" if i < high else 0 }}
{%- endfor %}

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}
{%- endmacro %}

{#- Sources at the switched steady state of every charge-defined node -#}
{%- macro holds() -%}
* Charge-defined nodes. The summing nodes sit behind 1 TOhm at the voltage that nulls the
* differential output and holds their common mode at VCMI. Both loops are closed at DC only,
* because the junction of the open VCMI switch leaks about as much as 1 TOhm carries.
Efold fold 0 VOUTP VOUTN 100
Rlow fold lowpass 1e12 noisy=0
Clow lowpass 0 1
Ecommon common 0 vol='1e4 * (vcmi - (v({{ inner }}sump) + v({{ inner }}sumn)) / 2)'
Rcommon common commonlow 1e12 noisy=0
Ccommon commonlow 0 1
Ebiasp biasp 0 vol='vcmi + v(commonlow) + 0.5 * v(lowpass)'
Ebiasn biasn 0 vol='vcmi + v(commonlow) - 0.5 * v(lowpass)'
Rbiasp biasp {{ inner }}sump 1e12 noisy=0
Rbiasn biasn {{ inner }}sumn 1e12 noisy=0
* resamp's CMFB hold capacitors keep VCM - vbref, through 100 MOhm, because the off
* phase-1 switches leak picoamps into ctrl
Eholdp holdp {{ inner }}xresamp.ctrl VCM {{ inner }}xresamp.vbref 1
Rholdp holdp VOUTP 1e8 noisy=0
Eholdn holdn {{ inner }}xresamp.ctrl VCM {{ inner }}xresamp.vbref 1
Rholdn holdn VOUTN 1e8 noisy=0
{%- endmacro %}

{%- macro dut(units) -%}
{{ cells.dut(cell, units) }}
{%- endmacro %}

{#- An op and its range check, for the phase named by label -#}
{%- macro operating_point(label) -%}
op
let vocm_{{ label }} = (v(VOUTP) + v(VOUTN)) / 2
let vod_{{ label }} = (v(VOUTP) - v(VOUTN)) * 1000
echo "op_vocm_{{ label }}_v = $&vocm_{{ label }}"
echo "op_vod_{{ label }}_mv = $&vod_{{ label }}"
if vocm_{{ label }} < 0.8 | vocm_{{ label }} > 1.0
  echo "Error: output common mode outside 0.8 V to 1.0 V at the {{ label }} operating point"
end
if abs(vod_{{ label }}) > 10
  echo "Error: differential output beyond 10 mV at the {{ label }} operating point"
end
{%- endmacro %}
