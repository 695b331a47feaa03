* Stand-in sub-ADC: a ladder of ideal resistors and fifteen ideal comparators. The deck sets offset (V),
* delay (s, the RC on D), tap_p and tap_n (A) for all of them, and skew_K (V) and slow_K (s) add to
* comparator K's own offset and delay.
.subckt subadc VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
* 32 segments, tap j sits j segments above VREFN
R0 VREFN tap1 4.5k
R1 tap1 tap2 4.5k
R2 tap2 tap3 4.5k
R3 tap3 tap4 4.5k
R4 tap4 tap5 4.5k
R5 tap5 tap6 4.5k
R6 tap6 tap7 4.5k
R7 tap7 tap8 4.5k
R8 tap8 tap9 4.5k
R9 tap9 tap10 4.5k
R10 tap10 tap11 4.5k
R11 tap11 tap12 4.5k
R12 tap12 tap13 4.5k
R13 tap13 tap14 4.5k
R14 tap14 tap15 4.5k
R15 tap15 tap16 4.5k
R16 tap16 tap17 4.5k
R17 tap17 tap18 4.5k
R18 tap18 tap19 4.5k
R19 tap19 tap20 4.5k
R20 tap20 tap21 4.5k
R21 tap21 tap22 4.5k
R22 tap22 tap23 4.5k
R23 tap23 tap24 4.5k
R24 tap24 tap25 4.5k
R25 tap25 tap26 4.5k
R26 tap26 tap27 4.5k
R27 tap27 tap28 4.5k
R28 tap28 tap29 4.5k
R29 tap29 tap30 4.5k
R30 tap30 tap31 4.5k
R31 tap31 VREFP 4.5k
* comparator k decides D(k-1) against (k - 8) steps of 125 mV
Xc1 VINP VINN tap2 tap30 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 VDD VSS ideal_comparator offset={offset + skew_1} delay={delay + slow_1}
Xc2 VINP VINN tap4 tap28 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D1 VDD VSS ideal_comparator offset={offset + skew_2} delay={delay + slow_2}
Xc3 VINP VINN tap6 tap26 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D2 VDD VSS ideal_comparator offset={offset + skew_3} delay={delay + slow_3}
Xc4 VINP VINN tap8 tap24 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D3 VDD VSS ideal_comparator offset={offset + skew_4} delay={delay + slow_4}
Xc5 VINP VINN tap10 tap22 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D4 VDD VSS ideal_comparator offset={offset + skew_5} delay={delay + slow_5}
Xc6 VINP VINN tap12 tap20 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D5 VDD VSS ideal_comparator offset={offset + skew_6} delay={delay + slow_6}
Xc7 VINP VINN tap14 tap18 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D6 VDD VSS ideal_comparator offset={offset + skew_7} delay={delay + slow_7}
Xc8 VINP VINN tap16 tap16 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D7 VDD VSS ideal_comparator offset={offset + skew_8} delay={delay + slow_8}
Xc9 VINP VINN tap18 tap14 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D8 VDD VSS ideal_comparator offset={offset + skew_9} delay={delay + slow_9}
Xc10 VINP VINN tap20 tap12 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D9 VDD VSS ideal_comparator offset={offset + skew_10} delay={delay + slow_10}
Xc11 VINP VINN tap22 tap10 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D10 VDD VSS ideal_comparator offset={offset + skew_11} delay={delay + slow_11}
Xc12 VINP VINN tap24 tap8 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D11 VDD VSS ideal_comparator offset={offset + skew_12} delay={delay + slow_12}
Xc13 VINP VINN tap26 tap6 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D12 VDD VSS ideal_comparator offset={offset + skew_13} delay={delay + slow_13}
Xc14 VINP VINN tap28 tap4 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D13 VDD VSS ideal_comparator offset={offset + skew_14} delay={delay + slow_14}
Xc15 VINP VINN tap30 tap2 VCM PHI1 PHI1B PHI1E PHI2 PHI2B D14 VDD VSS ideal_comparator offset={offset + skew_15} delay={delay + slow_15}
.ends

* Holds VINP - VINN - (REFP - REFN) when PHI1E falls and decides through an RC of time constant
* `delay` on D, so D crosses half the supply delay * ln 2 after PHI1E does.
.subckt ideal_comparator VINP VINN REFP REFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D VDD VSS offset=0 delay=1n
Bdifference difference 0 v='v(VINP) - v(VINN) - v(REFP) + v(REFN)'
Strack difference held PHI1E 0 tracking
Chold held 0 1p
.model tracking sw vt=0.9 vh=0.01 ron=1 roff=1e15
Bdecide raw 0 v='v(PHI1E) < 0.9 && v(held) > offset ? v(VDD) : 0'
Rdelay raw D 1k
Cdelay D 0 {delay / 1k}
* tap currents while PHI1 is low, but none at the operating point, where the real row's
* capacitors draw none either
Btapp REFP 0 i='v(PHI1) < 0.9 && time > 0 ? {tap_p} : 0'
Btapn REFN 0 i='v(PHI1) < 0.9 && time > 0 ? {tap_n} : 0'
.ends

* no skew and no extra delay unless the deck sets them after this file
.param skew_1=0 skew_2=0 skew_3=0 skew_4=0 skew_5=0 skew_6=0 skew_7=0 skew_8=0 skew_9=0 skew_10=0 skew_11=0 skew_12=0 skew_13=0 skew_14=0 skew_15=0
.param slow_1=0 slow_2=0 slow_3=0 slow_4=0 slow_5=0 slow_6=0 slow_7=0 slow_8=0 slow_9=0 slow_10=0 slow_11=0 slow_12=0 slow_13=0 slow_14=0 slow_15=0
