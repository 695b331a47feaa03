* Stand-in stage for the power bench: the stand-in mdac of stage_power.spice beside a sub-ADC whose
* decisions come from the input by B-sources, latched as PHI1E falls.
* The deck sets those of the stand-in mdac, and decision_delay (from PHI1E falling to the decisions),
* swap (1 exchanges the thresholds of D13 and D14), tail_a, tail_b and tail_rest (from PHI1E falling
* to the tails of Xc3, Xc12 and the other comparators turning on), and late_from, late_to and
* decision_late, a further delay of the decisions as PHI1E falls between late_from and late_to.
.subckt stage VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
Xmdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS mdac

* The sub-ADC takes PHI1E itself, not the buffered PHI1ED of the real stage, so that a tail can
* turn on before the summing-node switch gate falls.
Xsubadc VINP VINN VREFP VREFN VCM PHI1D PHI1B PHI1E PHI2D PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS subadc
.ends

.subckt subadc VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
* input held as PHI1E falls
Bdifference difference 0 v='v(VINP) - v(VINN)'
Ssample difference held PHI1E 0 closed
Chold held 0 1p
Ebuffer buffered 0 held 0 1

* Released while PHI1E is low, decision_delay after it fell. The switches close only at the very
* top of a control's ramp, where the delay line puts a time point, so the stand-in decides
* decision_delay after PHI1E has reached 0 V.
Breleased released 0 v='{vdd} - v(PHI1E)'
Tdecide released 0 prompt 0 Z0=50 TD={decision_delay}
Rdecide prompt 0 50
Tlate released 0 late 0 Z0=50 TD={decision_delay + decision_late}
Rlate late 0 50
Bdecide decide 0 v='min(time > {late_from} && time < {late_to} ? v(late) : v(prompt), v(released))'
Sdecide buffered decided decide 0 closed
Cdecided decided 0 1p
.model closed sw vt={vdd - 0.02} vh=0.01 ron=1 roff=1e12

Xc1 released decided D0 comparator threshold=-0.875 delay={tail_rest}
Xc2 released decided D1 comparator threshold=-0.75 delay={tail_rest}
Xc3 released decided D2 comparator threshold=-0.625 delay={tail_a}
Xc4 released decided D3 comparator threshold=-0.5 delay={tail_rest}
Xc5 released decided D4 comparator threshold=-0.375 delay={tail_rest}
Xc6 released decided D5 comparator threshold=-0.25 delay={tail_rest}
Xc7 released decided D6 comparator threshold=-0.125 delay={tail_rest}
Xc8 released decided D7 comparator threshold=0 delay={tail_rest}
Xc9 released decided D8 comparator threshold=0.125 delay={tail_rest}
Xc10 released decided D9 comparator threshold=0.25 delay={tail_rest}
Xc11 released decided D10 comparator threshold=0.375 delay={tail_rest}
Xc12 released decided D11 comparator threshold=0.5 delay={tail_b}
Xc13 released decided D12 comparator threshold=0.625 delay={tail_rest}
Xc14 released decided D13 comparator threshold={0.75 + 0.125 * swap} delay={tail_rest}
Xc15 released decided D14 comparator threshold={0.875 - 0.125 * swap} delay={tail_rest}
.ends

* one comparator: its decision on the held input, and its tail gate clk rising delay after PHI1E falls
.subckt comparator released decided D params: threshold=0 delay=1n
Bdecision D 0 v='{vdd} / 2 * (1 + tanh((v(decided) - {threshold}) / 1m))'
Ttail released 0 clk 0 Z0=50 TD={delay}
Rtail clk 0 50
.ends
