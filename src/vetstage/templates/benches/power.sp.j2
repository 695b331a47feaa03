{#- Render context: result, the whole sizing result, spec, the architecture choices, and timing,
    its [timing] table. warmup, step (ns), inputs (differential volts, one per conversion of the
    measured eight, repeated over the warm-up) and pn (+1 or -1 per conversion) may be given. -#}
{%- import "conversions.j2" as clocking -%}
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

{#- eight samples of a full-scale sine, sin(2 pi (k + 1/2) / 8), and a fixed PN pattern -#}
{%- if inputs is not defined -%}
{%- set inputs = [] -%}
{%- for value in [0.382683, 0.923880, 0.923880, 0.382683, -0.382683, -0.923880, -0.923880, -0.382683] -%}
{%- set _ = inputs.append(value * converter.full_scale_v / 2) -%}
{%- endfor -%}
{%- endif -%}
{%- set pn = pn | default([1, -1, 1, -1, 1, -1, 1, -1]) -%}
{%- set conversions = warmup + measured -%}

{#- ideal sub-ADC: thresholds (k - N/2) Delta for k = 1 .. N - 1 of N units, n of them below the
    input, so X0 .. X(n-1) are high and X(n) .. X(N-2) low; the last unit carries the PN -#}
{%- set thresholds = [] -%}
{%- for k in range(1, units) %}{% set _ = thresholds.append((k - units / 2) * delta) %}{% endfor -%}
{%- set plan = [] -%}
{%- for k in range(conversions) -%}
{%- set vin = inputs[(k - warmup) % inputs | length] -%}
{%- set sign = pn[(k - warmup) % pn | length] -%}
{%- set below = thresholds | select("lt", vin) | list | length -%}
{%- set selects = [] -%}
{%- for i in range(units - 1) %}{% set _ = selects.append(1 if i < below else -1) %}{% endfor -%}
{%- set _ = selects.append(sign) -%}
{%- set _ = plan.append({"vin": vin, "below": below, "pn": sign, "selects": selects,
                         "residue": gain * (vin - delta / 2 * selects | sum)}) -%}
{%- endfor -%}

{%- set window_start = "%g" % (warmup * period - timing.gap_ns / 2) -%}
{%- set window_end = "%g" % (warmup * period - timing.gap_ns / 2 + measured * period) -%}
{%- set stop = conversions * period -%}
{%- set edge = clocking.edge -%}
* power: average supply current of the stage over eight conversions of a full-scale sine
* The ideal sub-ADC gives each conversion its selects; the residues lie within +-{{ "%g" % (gain * delta) }} V.
*   conversion  input (V)  below  PN    residue (V)
{%- for k in range(warmup, conversions) %}
*   {{ "%-10d  %+.4f    %-5d  %+d/2  %+.4f" % (k - warmup + 1, plan[k].vin, plan[k].below, plan[k].pn, plan[k].residue) }}
{%- endfor %}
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

{{ clocking.steady_start() }}

* Clocks into the stage's own buffers. Their sources are not measured, because the buffers
* draw every switch gate's charge from VDD.
{{ clocking.clocks(conversions, timing) }}

* input, stepped as each conversion starts
{%- for side, half in (("P", 0.5), ("N", -0.5)) %}
Vin{{ side | lower }} VIN{{ side }} 0 pwl(0 {{ "{input_common_mode%+.6g}" % (half * plan[0].vin) }}
{%- for k in range(1, conversions) if plan[k].vin != plan[k - 1].vin %}
+ {{ edge(k * period, "{input_common_mode%+.6g}" % (half * plan[k - 1].vin), "{input_common_mode%+.6g}" % (half * plan[k].vin)) }}
{%- endfor %})
{%- endfor %}

* selects, set {{ select_time - sampled_at }} ns after PHI1E falls
{%- set levels = [] %}
{%- for i in range(units) %}
{%- set unit = [] %}
{%- for entry in plan %}{% set _ = unit.append("{vdd}" if entry.selects[i] > 0 else 0) %}{% endfor %}
{%- set _ = levels.append(unit) %}
{%- endfor %}
{{- clocking.selects(levels, period, select_time) }}

* the next stage's sampling capacitors
Cloadp VOUTP 0 {cload}
Cloadn VOUTN 0 {cload}

Xdut VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 {% for i in range(units) %}X{{ i }} {% endfor %}VDD VSS stage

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

* The comparators and the ladder are not in the stage, so they enter at the allowances that the
* subadc bench holds them to: the row's, and the ladder's aim twice, out of VREFP and into VREFN.
let budget_ua = {{ "%.6g" % ((spec.budget.comparators_a + 2 * spec.ladder.aim_a) * 1e6) }}
echo "budget_ua = $&budget_ua"

* A source that sinks current on average counts by its magnitude, because its buffer must carry it.
let supply_current_ua = abs(vdd_ua) + abs(ibias_ua) + abs(vrefp_ua) + abs(vrefn_ua) + abs(vcm_ua) + abs(vcmi_ua) + budget_ua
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
.endc
.end
