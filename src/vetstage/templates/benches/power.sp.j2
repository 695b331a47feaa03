{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing,
    its [timing] table. On cell "stage" the comparators decide and the bench's DES sets the
    selects; on "mdac" an ideal sub-ADC sets them. warmup, step (ns), inputs (differential volts,
    one per conversion of the measured eight, repeated over the warm-up), pn (+1 or -1 per
    conversion) and, on the stage, selections (the DES's S per conversion) may be given. -#}
{%- import "conversions.j2" as clocking -%}
{%- import "cells.j2" as cells -%}
{%- set cell = cell | default("mdac") -%}
{%- set warmup = warmup | default(4) -%}
{%- set step = step | default(0.5) -%}
{%- set caps, converter = result.capacitors, spec.converter -%}
{%- set units = (caps.ceq_f / caps.unit_f) | round | int -%}
{%- set delta = 2 / units -%}
{%- set gain = caps.ceq_f / caps.feedback_f -%}
{%- set period = timing.track_ns + timing.amplify_ns + 2 * timing.gap_ns -%}
{%- set amplify_start = timing.track_ns + timing.gap_ns -%}
{%- set sampled_at = timing.track_ns - timing.early_ns -%}
{%- set select_time = timing.track_ns - timing.early_ns + 10 -%}
{%- set measured = 8 -%}
{%- set conversions = warmup + measured -%}

{#- thresholds (k - N/2) Delta for k = 1 .. N - 1 of N units -#}
{%- set thresholds = [] -%}
{%- for k in range(1, units) %}{% set _ = thresholds.append((k - units / 2) * delta) %}{% endfor -%}

{%- if cell == "stage" -%}
{#- inputs half a threshold step from the nearest threshold, both ends among them, so that an
    exchange of D0 and D1 or of D13 and D14 shows; S in two blocks of four, each with units on
    both sides of the shift -#}
{%- set comparators = spec.stage.comparators -%}
{%- if comparators != units - 1 -%}
{{ fail("the DES maps %d decisions and PN onto %d DAC units, but spec.stage.comparators is %d" % (units - 1, units, comparators)) }}
{%- endif -%}
{%- if inputs is not defined -%}
{%- set inputs = [] -%}
{%- for steps in [7.5, -7.5, 6.5, -6.5, 0.5, -0.5, 3.5, -3.5] %}{% set _ = inputs.append(steps * delta) %}{% endfor -%}
{%- endif -%}
{%- set pn = pn | default([1, -1, -1, 1, -1, 1, 1, -1]) -%}
{%- set selections = selections | default([4, 4, 4, 4, 12, 12, 12, 12]) -%}
{%- for s in selections if s is not integer or not 1 <= s <= units -%}
{{ fail("the DES's S must be a unit from 1 to %d, not %s" % (units, s)) }}
{%- endfor -%}
{%- else -%}
{#- eight samples of a full-scale sine, sin(2 pi (k + 1/2) / 8), and a fixed PN pattern -#}
{%- if inputs is not defined -%}
{%- set inputs = [] -%}
{%- for value in [0.382683, 0.923880, 0.923880, 0.382683, -0.382683, -0.923880, -0.923880, -0.382683] -%}
{%- set _ = inputs.append(value * converter.full_scale_v / 2) -%}
{%- endfor -%}
{%- endif -%}
{%- set pn = pn | default([1, -1, 1, -1, 1, -1, 1, -1]) -%}
{%- endif -%}

{#- Each conversion's decisions, n of them below the input, so D0 .. D(n-1) are high. The ideal
    sub-ADC gives X0 .. X(n-1) high and X(n) .. X(N-2) low, and the last unit carries the PN. The
    DES of equation (6) puts the PN on unit S, decision i on unit i below S and on unit i + 1 from
    S on; the residue is the same for any S. -#}
{%- set plan = [] -%}
{%- for k in range(conversions) -%}
{%- set vin = inputs[(k - warmup) % inputs | length] -%}
{%- set sign = pn[(k - warmup) % pn | length] -%}
{%- set below = thresholds | select("lt", vin) | list | length -%}
{%- set decisions = [] -%}
{%- for i in range(units - 1) %}{% set _ = decisions.append(1 if i < below else -1) %}{% endfor -%}
{%- if cell == "stage" -%}
{%- set s = selections[(k - warmup) % selections | length] -%}
{%- set selects = decisions[:s - 1] + [sign] + decisions[s - 1:] -%}
{%- else -%}
{%- set s = units -%}
{%- set selects = decisions + [sign] -%}
{%- endif -%}
{%- set _ = plan.append({"vin": vin, "below": below, "pn": sign, "s": s, "selects": selects,
                         "residue": gain * (vin - delta / 2 * selects | sum)}) -%}
{%- endfor -%}

{%- set window_start = "%g" % (warmup * period - timing.gap_ns / 2) -%}
{%- set window_end = "%g" % (warmup * period - timing.gap_ns / 2 + measured * period) -%}
{%- set stop = conversions * period -%}
{%- set edge = clocking.edge -%}
{%- if cell == "stage" -%}
* power: average supply current of the whole stage over eight conversions between thresholds
* The comparators decide, and the bench's DES sets the selects by equation (6) of the lead paper.
*   conversion  input (V)  D high  S    PN    residue (V)
{%- for k in range(warmup, conversions) %}
*   {{ "%-10d  %+.4f    %-6d  %-3d  %+d/2  %+.4f" % (k - warmup + 1, plan[k].vin, plan[k].below, plan[k].s, plan[k].pn, plan[k].residue) }}
{%- endfor %}
{%- else -%}
* power: average supply current of the stage over eight conversions of a full-scale sine
* The ideal sub-ADC gives each conversion its selects; the residues lie within +-{{ "%g" % (gain * delta) }} V.
*   conversion  input (V)  below  PN    residue (V)
{%- for k in range(warmup, conversions) %}
*   {{ "%-10d  %+.4f    %-5d  %+d/2  %+.4f" % (k - warmup + 1, plan[k].vin, plan[k].below, plan[k].pn, plan[k].residue) }}
{%- endfor %}
{%- endif %}
.param vrefp={{ converter.reference_high_v }} vrefn={{ converter.reference_low_v }} vocm_nominal={{ converter.output_common_mode_v }}
.param vcmi={{ result.levels.amplifier_common_mode_v }} ibias={{ "%g" % spec.sizing.unit_current_a }} cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p
.param input_common_mode={{ converter.input_common_mode_v }}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vocm_nominal}
Vcmi VCMI 0 {vcmi}

* IBIAS from a supply of its own, so that its current is measured apart from VDD's
Vbias bias_supply 0 {vdd}
Ibias bias_supply IBIAS {ibias}

{{ clocking.steady_start(cells.inner(cell)) }}

* Clocks into the stage's own buffers. Their sources are not measured, because the buffers
* draw every switch gate's charge from VDD.
{{ clocking.clocks(conversions, timing) }}

{{ cells.source() }}

* input, stepped as each conversion starts
{%- for side, half in (("P", 0.5), ("N", -0.5)) %}
Vin{{ side | lower }} source{{ side | lower }} 0 pwl(0 {{ "{input_common_mode%+.6g}" % (half * plan[0].vin) }}
{%- for k in range(1, conversions) if plan[k].vin != plan[k - 1].vin %}
+ {{ edge(k * period, "{input_common_mode%+.6g}" % (half * plan[k - 1].vin), "{input_common_mode%+.6g}" % (half * plan[k].vin)) }}
{%- endfor %})
{%- endfor %}
{%- if cell == "stage" %}

{#- S as one enable per value that it takes, and the PN -#}
{%- set values = plan | map(attribute="s") | unique | sort %}
{%- set controls = [] %}
{%- for value in values %}
{%- set levels = [] %}
{%- for entry in plan %}{% set _ = levels.append("{vdd}" if entry.s == value else 0) %}{% endfor %}
{%- set _ = controls.append(("select%d" % value, levels)) %}
{%- endfor %}
{%- set levels = [] %}
{%- for entry in plan %}{% set _ = levels.append("{vdd}" if entry.pn > 0 else 0) %}{% endfor %}
{%- set _ = controls.append(("pn", levels)) %}
{%- set gates = 2 if values | length > 1 else 0 %}

* The bench's DES, behavioural and outside the stage, by the lead paper's equation (6): x_i = PN
* for i = S, da_i below S and da_(i-1) above it, with X(i-1) = x_i and D(k-1) = da_k. S and PN
* change as PHI1E falls, S through one enable per value that it takes. The gates take 1 ps each
* and each select ramps over 1 ns, so X crosses half the supply des_delay after the decision or
* the control that moved it.
.param des_delay=10n
{%- for name, levels in controls %}
V{{ name }} {{ name }} 0 pwl(0 {{ levels[0] }}
{%- for k in range(1, conversions) if levels[k] != levels[k - 1] %}
+ {{ edge(k * period + sampled_at, levels[k - 1], levels[k]) }}
{%- endfor %})
{%- endfor %}
{%- set sensed = [] %}
{%- for k in range(units - 1) %}{% set _ = sensed.append("D%d" % k) %}{% endfor %}
{%- for name, _ in controls %}{% set _ = sensed.append(name) %}{% endfor %}
Ades_in [{{ sensed | join(" ") }}]
+ [{% for name in sensed %}des_{{ name | lower }}{{ " " if not loop.last }}{% endfor %}] des_input
.model des_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={des_delay - {{ "%g" % (0.5 + gates * 0.001) }}n}
+ fall_delay={des_delay - {{ "%g" % (0.5 + gates * 0.001) }}n}
{%- set drivers = [] %}
{%- for i in range(1, units + 1) %}
{%- set routes = [] %}
{%- for value in values %}
{%- set _ = routes.append("des_pn" if i == value else ("des_d%d" % (i - 1) if i < value else "des_d%d" % (i - 2))) %}
{%- endfor %}
{%- if values | length > 1 %}
{%- for value in values %}
Ades{{ i - 1 }}_{{ value }} [des_select{{ value }} {{ routes[loop.index0] }}] des_x{{ i - 1 }}_{{ value }} des_and
{%- endfor %}
Ades{{ i - 1 }} [{% for value in values %}des_x{{ i - 1 }}_{{ value }}{{ " " if not loop.last }}{% endfor %}] des_x{{ i - 1 }} des_or
{%- set _ = drivers.append("des_x%d" % (i - 1)) %}
{%- else %}
{%- set _ = drivers.append(routes[0]) %}
{%- endif %}
{%- endfor %}
.model des_and d_and rise_delay=1p fall_delay=1p
.model des_or d_or rise_delay=1p fall_delay=1p
Ades_out [{{ drivers | join(" ") }}]
+ [{% for i in range(units) %}X{{ i }}{{ " " if not loop.last }}{% endfor %}] des_output
.model des_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
{%- else %}

* selects, set {{ select_time - sampled_at }} ns after PHI1E falls
{%- set levels = [] %}
{%- for i in range(units) %}
{%- set unit = [] %}
{%- for entry in plan %}{% set _ = unit.append("{vdd}" if entry.selects[i] > 0 else 0) %}{% endfor %}
{%- set _ = levels.append(unit) %}
{%- endfor %}
{{- clocking.selects(levels, period, select_time) }}
{%- endif %}

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}

{{ cells.dut(cell, units, units - 1) }}

* KLU gave the same figures as the default solver in about three quarters of the time
.options klu
{{ clocking.accuracy() }}

.control
* The CMFB starts in its switched steady state, so {{ warmup }} conversions precede the measured eight.
tran {{ step }}n {{ stop }}n 0 5n

* average current that each source delivers over the eight measured periods, which start
* and end in the middle of a gap, so every clock edge is counted exactly once
{%- for source, figure in (("Vdd", "vdd"), ("Vbias", "ibias"), ("Vrefp", "vrefp"), ("Vrefn", "vrefn"), ("Vcm", "vcm"), ("Vcmi", "vcmi")) %}
meas tran {{ figure }}_average avg i({{ source }}) from={{ window_start }}n to={{ window_end }}n
let {{ figure }}_ua = -{{ figure }}_average * 1e6
echo "{{ figure }}_ua = $&{{ figure }}_ua"
{%- endfor %}
{%- if cell == "stage" %}

* A source that sinks current on average counts by its magnitude, because its buffer must carry it.
let supply_current_ua = abs(vdd_ua) + abs(ibias_ua) + abs(vrefp_ua) + abs(vrefn_ua) + abs(vcm_ua) + abs(vcmi_ua)
{%- else %}

* The comparators and the ladder are not in the stage, so they enter at the allowances that the
* subadc bench holds them to: the row's, and the ladder's aim twice, out of VREFP and into VREFN.
let budget_ua = {{ "%.6g" % ((spec.budget.comparators_a + 2 * spec.ladder.aim_a) * 1e6) }}
echo "budget_ua = $&budget_ua"

* A source that sinks current on average counts by its magnitude, because its buffer must carry it.
let supply_current_ua = abs(vdd_ua) + abs(ibias_ua) + abs(vrefp_ua) + abs(vrefn_ua) + abs(vcm_ua) + abs(vcmi_ua) + budget_ua
{%- endif %}
echo "supply_current_ua = $&supply_current_ua"

* output common mode at the end of each reset, from the last warm-up conversion on
let common = (v(VOUTP) + v(VOUTN)) / 2
{%- for k in range(warmup - 1, conversions) %}
meas tran common_{{ k }} find common at={{ k * period + sampled_at }}n
{%- endfor %}
let common_mode_step_mv = 0
{%- for k in range(warmup, conversions) %}
let common_step = abs(common_{{ k }} - common_{{ k - 1 }}) * 1000
let common_mode_step_mv = (common_mode_step_mv + common_step) / 2 + abs(common_mode_step_mv - common_step) / 2
{%- endfor %}
echo "common_mode_step_mv = $&common_mode_step_mv"

* both outputs over the measured conversions
let upper = (v(VOUTP) + v(VOUTN)) / 2 + abs(v(VOUTP) - v(VOUTN)) / 2
let lower = (v(VOUTP) + v(VOUTN)) / 2 - abs(v(VOUTP) - v(VOUTN)) / 2
meas tran highest max upper from={{ window_start }}n to={{ window_end }}n
meas tran lowest min lower from={{ window_start }}n to={{ window_end }}n
echo "output_high_v = $&highest"
echo "output_low_v = $&lowest"

if lowest < 0.4 | highest > 1.4
  echo "Error: output outside 0.4 V to 1.4 V in the measured conversions"
end
if common_mode_step_mv > 1
  echo "Error: output common mode still moving by more than 1 mV per conversion"
end
{%- if cell == "stage" %}

* decisions in the middle of each phase 2 against the stimulus: D(k-1) high when the input lies
* above threshold k
meas tran supply find v(VDD) at=0
let half = supply / 2
let decision_errors = 0
{%- for c in range(warmup, conversions) %}
{%- for k in range(1, units) %}
meas tran d_{{ k }}_{{ c }} find v(D{{ k - 1 }}) at={{ "%g" % (c * period + amplify_start + timing.amplify_ns / 2) }}n
let decision_errors = decision_errors + {{ "(d_%d_%d lt half)" % (k, c) if k <= plan[c].below else "(d_%d_%d gt half)" % (k, c) }}
{%- endfor %}
{%- endfor %}
echo "decision_errors = $&decision_errors"

* Crossings of half the supply, found on the intervals between time points as vectors, because
* a meas that finds no crossing would void the run. rising and falling mark an interval, and
* crossing holds the time interpolated in it.
let last = length(time) - 1
let before = last - 1
let opening = time[0,before]
let closing = time[1,last]
let far = 1
{%- macro crossings(signal) %}
let earlier = {{ signal }}[0,before]
let later = {{ signal }}[1,last]
let rising = (earlier lt half) * (later ge half)
let falling = (earlier ge half) * (later lt half)
let moving = rising + falling
let crossing = opening + (closing - opening) * (half - earlier) / ((later - earlier) * moving + 1 - moving)
{%- endmacro %}

* the last edge of any select, and PHI2 rising
let select_last = 0 * opening
{%- for i in range(units) %}
{{- crossings("v(X%d)" % i) }}
let edge_at = moving * crossing
let select_last = (select_last + edge_at) / 2 + abs(select_last - edge_at) / 2
{%- endfor %}
{{- crossings("v(PHI2)") }}
let phi2_rise = rising * crossing + (1 - rising) * far

* The first comparator tail to turn on, and the summing-node switch gate falling. Every tail, the
* farthest among them, must turn on after the gate has fallen, and the first one bounds them all.
let tail_first = far + 0 * opening
{%- for k in range(1, units) %}
{{- crossings("v(xdut.xsubadc.xc%d.clk)" % k) }}
let edge_at = rising * crossing + (1 - rising) * far
let tail_first = (tail_first + edge_at) / 2 - abs(tail_first - edge_at) / 2
{%- endfor %}
{{- crossings("v(xdut.phi1ed)") }}
let gate_fall = falling * crossing

* Each conversion's selects are looked for from the middle of its phase 1 to the middle of the
* next, so a late one still counts against its own PHI2. A conversion in which no select moves
* has no edge, and it is left out.
let select_margin_ns = far * 1e9
let edge_order_ns = far * 1e9
let moved = 0
let unclocked = 0
let unordered = 0
{%- for c in range(warmup, conversions) %}
{%- set opened = c * period + timing.track_ns / 2 %}
let inside = (opening ge {{ "%g" % opened }}n) * (opening lt {{ "%g" % (opened + period) }}n)
let select_at = vecmax(inside * select_last)
let phi2_at = vecmin(inside * phi2_rise + (1 - inside) * far)
let here = select_at gt 0
let moved = moved + here
let unclocked = unclocked + (phi2_at ge far)
let margin = here * (phi2_at - select_at) * 1e9 + (1 - here) * far * 1e9
let select_margin_ns = (select_margin_ns + margin) / 2 - abs(select_margin_ns - margin) / 2
let inside = (opening ge {{ "%g" % opened }}n) * (opening lt {{ "%g" % (c * period + amplify_start) }}n)
let tail_at = vecmin(inside * tail_first + (1 - inside) * far)
let gate_at = vecmax(inside * gate_fall)
let unordered = unordered + (tail_at ge far) + (gate_at le 0)
let order = (tail_at - gate_at) * 1e9
let edge_order_ns = (edge_order_ns + order) / 2 - abs(edge_order_ns - order) / 2
{%- endfor %}
if moved < 1
  echo "Error: no select moved in the measured conversions"
end
if unclocked > 0
  echo "Error: PHI2 did not rise in a measured conversion"
end
if moved > 0 & unclocked < 1
  echo "select_margin_ns = $&select_margin_ns"
end
if unordered > 0
  echo "Error: no comparator tail turned on or no summing-node switch gate fell in a measured conversion"
else
  echo "edge_order_ns = $&edge_order_ns"
end
{%- endif %}
.endc
.end
