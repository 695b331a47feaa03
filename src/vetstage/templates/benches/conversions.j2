{#- Clocks and selects of the stage's transient testbenches (settle, power), one conversion a period -#}

{%- macro edge(time, before, after) -%}
{{ "%g" % (time - 0.5) }}n {{ before }} {{ "%g" % (time + 0.5) }}n {{ after }}
{%- endmacro %}

{#- PHI1, PHI1E and PHI2 over count conversions; held keeps PHI2 high after the last one -#}
{%- macro clocks(count, timing, held=false) -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
Vphi1 PHI1 0 pwl(0 {vdd}
{%- for k in range(count) %}
+ {% if k > 0 %}{{ edge(k * period, 0, "{vdd}") }} {% endif %}{{ edge(k * period + timing.track_ns, "{vdd}", 0) }}
{%- endfor %})
Vphi1e PHI1E 0 pwl(0 {vdd}
{%- for k in range(count) %}
+ {% if k > 0 %}{{ edge(k * period, 0, "{vdd}") }} {% endif %}{{ edge(k * period + timing.track_ns - timing.early_ns, "{vdd}", 0) }}
{%- endfor %})
Vphi2 PHI2 0 pwl(0 0
{%- for k in range(count) %}
+ {{ edge(k * period + amplify_start, 0, "{vdd}") }}{% if not held or k < count - 1 %} {{ edge(k * period + amplify_start + timing.amplify_ns, "{vdd}", 0) }}{% endif %}
{%- endfor %})
{%- endmacro %}

{#- select X{i} from levels[i], its level in each conversion, changed at select_time into the period -#}
{%- macro selects(levels, period, select_time) -%}
{%- for unit in levels %}
{%- if unit | unique | list | length == 1 %}
Vx{{ loop.index0 }} X{{ loop.index0 }} 0 {{ unit[0] }}
{%- else %}
Vx{{ loop.index0 }} X{{ loop.index0 }} 0 pwl(0 {{ unit[0] }}
{%- for k in range(1, unit | length) if unit[k] != unit[k - 1] %}
+ {{ edge(k * period + select_time, unit[k - 1], unit[k]) }}
{%- endfor %})
{%- endif %}
{%- endfor %}
{%- endmacro %}

{#- Starts resamp's switched-capacitor CMFB in its switched steady state. At the operating point
    the hold capacitors carry VCM - vbref, the charge that the sampling capacitors bring each
    phase, so the CMFB moves no charge from the first conversion on. The battery sits between the
    output common mode and ctrl through a switch that opens 1 ps into the run, and is derived
    from the run's own corner and sample. -#}
{%- macro steady_start(inner) -%}
* CMFB started in its switched steady state: ctrl one battery of VCM - vbref below the output
* common mode at the operating point, released 1 ps into the run
Estart start 0 vol='(v(VOUTP) + v(VOUTN)) / 2 - v(VCM) + v({{ inner }}xresamp.vbref)'
Vrelease release 0 pwl(0 1 1p 0)
Sstart start {{ inner }}xresamp.ctrl release 0 starting
.model starting sw vt=0.5 vh=0.1 ron=1 roff=1e15
{%- endmacro %}

{#- Integration of the transient benches that switch the stage (power, settle, startup). -#}
{%- macro accuracy() -%}
* Local truncation error held at trtol = 1 (the default is 7), with the step bound on each tran
* line. With the default the trapezoidal rule let the output common mode at ff move by 0.6 to
* 1.7 mV per conversion at step bounds from 0.25 ns to 5 ns; with trtol = 1 it moved by 0.26 to
* 0.34 mV at 0.5 ns and 5 ns alike.
.options trtol=1
{%- endmacro %}
