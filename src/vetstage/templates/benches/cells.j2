{#- The DUT of the stage's benches, rendered for cell "mdac" or "stage" -#}

{#- Path of the MDAC's own nets, as probes name them -#}
{%- macro inner(cell) -%}
xdut.{{ "xmdac." if cell == "stage" else "" }}
{%- endmacro %}

{#- stage brings out the decisions, mdac its buffered clocks -#}
{%- macro dut(cell, units, comparators=15) -%}
Xdut VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 {% for i in range(units) %}X{{ i }} {% endfor %}
{%- if cell == "stage" %}{% for k in range(comparators) %}D{{ k }} {% endfor %}{% else %}PHI1D PHI1B PHI1ED PHI2D PHI2B {% endif %}VDD VSS {{ cell }}
{%- endmacro %}

{#- The input sources drive sourcep and sourcen -#}
{%- macro source() -%}
* the sensor multiplexer's on-resistance, so that the sub-ADC's load and kickback reach the inputs
Rsourcep sourcep VINP 1k
Rsourcen sourcen VINN 1k
{%- endmacro %}
