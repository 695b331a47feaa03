{#- Render context: result, spec, timing as for the benches; header and netlist, the files of the
    run's models and cells; cell, the DUT ("mdac" or "stage"); vdd, the supply in volts, for the
    select levels. -#}
{%- import "benches/small_signal.j2" as small with context -%}
{%- set caps = result.capacitors -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
* weights: DAC step sizes and gain of the stage, one .ac at 1 kHz per select pattern
.include {{ header }}
.include {{ netlist }}
{{ small.parameters(result, spec) }}
.param track=0 supply_ac=0 reference_ac=1 input_ac=0

* The reference pair drives the bottom plates in phase 2. Every select starts low, and each
* pattern is set with alter, so all patterns share one parse and one mismatch draw. The
* selects move only switches, so the amplifier's op is checked at the first pattern alone.
{{ small.sources(units, 0) }}

{{ small.holds() }}

* The op of every pattern fails its first Newton pass and is found by gmin stepping, so the
* pass is skipped. A gmin factor of 100 and KLU halve the cost of a pattern.
.options noopiter gminfactor=100 klu

{{ small.dut(units) }}

.control
set numdgt=12
{%- for pattern in patterns %}

* {{ pattern.name }}: X{{ pattern.high | join(", X") if pattern.high else "" }}{{ " high" if pattern.high else "every select low" }}
{%- for index in pattern.raise %}
alter vx{{ index }} dc={{ vdd }}
{%- endfor %}
{%- for index in pattern.lower %}
alter vx{{ index }} dc=0
{%- endfor %}
{%- if loop.first %}
{{ small.operating_point(pattern.name) }}
{%- endif %}
ac lin 1 1k 1k
let response_{{ pattern.name }} = real(v(VOUTP) - v(VOUTN))
print response_{{ pattern.name }}
{%- endfor %}
.endc
.end
