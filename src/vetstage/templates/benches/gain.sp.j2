{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. -#}
{%- import "small_signal.j2" as small with context -%}
{%- set caps = result.capacitors -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
* gain: closed-loop gain of the stage in the amplify phase, from the reference pair to the residue
{{ small.parameters(result, spec) }}
.param track=0 supply_ac=0 reference_ac=1 input_ac=0

* Every select high puts all of one side on VREFP and all of the other on VREFN, so the
* reference pair drives Ceq differentially. The operating point is a zero residue.
{{ small.sources(units, units) }}

{{ small.holds() }}

{{ small.dut(units) }}

.control
{{ small.operating_point("amplify") }}
ac lin 1 1k 1k
let gain = abs(v(VOUTP) - v(VOUTN))
let phase = 180 / pi * cph(v(VOUTP) - v(VOUTN))
let error = (gain / {{ "%.6g" % (caps.ceq_f / caps.feedback_f) }} - 1) * 100
echo "closed_loop_gain = $&gain"
echo "closed_loop_phase_deg = $&phase"
echo "gain_error_pct = $&error"
.endc
.end
