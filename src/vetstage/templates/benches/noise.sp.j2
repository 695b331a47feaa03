{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing. -#}
{%- import "small_signal.j2" as small with context -%}
{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set inner = cells.inner(cell) -%}
{%- set caps = result.capacitors -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
{%- set lowest = spec.converter.sample_rate_hz / spec.converter.fft_points -%}
* noise: input-referred noise of the stage, track and amplify phase added in power
{{ small.parameters(result, spec) }}
.param ceq={{ "%.6g" % (caps.ceq_f * 1e12) }}p cf={{ "%.6g" % (caps.feedback_f * 1e12) }}p cp={{ "%.6g" % (caps.parasitic_f * 1e12) }}p
.param track=1 supply_ac=0 reference_ac=0 input_ac=1

{{ small.sources(units, units // 2) }}

{{ small.holds() }}

* Charge on each summing node over Ceq, with the bottom plates and CF's output plate as they
* are when PHI1E opens the node. Its noise is the track-phase noise referred to the input.
{%- for side, out in (("p", "VOUTP"), ("n", "VOUTN")) %}
Bq{{ side }} q{{ side }} 0 v='(1 + (cf + cp) / ceq) * v({{ inner }}sum{{ side }}) - (0
{%- for i in range(units) %} + v({{ inner }}b{{ side }}{{ i }}){% endfor %}) / {{ units }} - cf / ceq * v({{ out }})'
{%- endfor %}

{{ small.dut(units) }}

.control
* track: PHI1 and PHI1E high
{{ small.operating_point("track") }}
noise v(qp, qn) Vinp dec 20 {{ "%g" % lowest }} 1t 1
setplot noise2
let track_uv = onoise_total * 1e6
echo "track_noise_uvrms = $&track_uv"

* amplify: PHI2 high, X0 to X{{ units // 2 - 1 }} high, which subtracts nothing
alterparam track=0
reset
{{ small.operating_point("amplify") }}
noise v(VOUTP, VOUTN) Vinp dec 20 {{ "%g" % lowest }} 1t 1
setplot noise4
let amplify_uv = onoise_total * 1e6 / {{ "%.6g" % (caps.ceq_f / caps.feedback_f) }}
echo "amplify_noise_uvrms = $&amplify_uv"

let input_uv = sqrt(noise2.track_uv ^ 2 + amplify_uv ^ 2)
echo "input_noise_uvrms = $&input_uv"
.endc
.end
