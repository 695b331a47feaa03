{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. -#}
{%- import "small_signal.j2" as small with context -%}
{%- set caps = result.capacitors -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
* psrr: rejection of VDD at the differential residue at 1 kHz, amplify phase
{{ small.parameters(result, spec) }}
.param track=0 supply_ac=1 reference_ac=0 input_ac=0

{{ small.sources(units, units) }}

{{ small.holds() }}

{{ small.dut(units) }}

.control
{{ small.operating_point("amplify") }}
ac lin 1 1k 1k
let psrr = -db(v(VOUTP) - v(VOUTN))
let input_referred = psrr + db({{ "%.6g" % (caps.ceq_f / caps.feedback_f) }})
echo "psrr_db = $&psrr"
echo "psrr_input_db = $&input_referred"
.endc
.end
