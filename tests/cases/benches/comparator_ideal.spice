* Stand-in comparator for the offset bench: it holds VINP - VINN - (REFP - REFN) when PHI1E falls and
* decides against a known offset through an RC on D. The deck sets offset (V), delay (s, the RC),
* tap_p and tap_n (A, drawn from REFP and REFN while PHI1 is low), and tap_gain (A/V, drawn from
* REFP in proportion to the input VINP - VINN while PHI1 is low).
.subckt comparator VINP VINN REFP REFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D VDD VSS
Bdifference difference 0 v='v(VINP) - v(VINN) - v(REFP) + v(REFN)'
Strack difference held PHI1E 0 tracking
Chold held 0 1p
.model tracking sw vt=0.9 vh=0.01 ron=1 roff=1e15
Bdecide raw 0 v='v(PHI1E) < 0.9 && v(held) > {offset} ? v(VDD) : 0'
Rdelay raw D 1k
Cdelay D 0 {delay / 1k}
Rdb db 0 1k
Btapp REFP 0 i='v(PHI1) < 0.9 ? {tap_p} + {tap_gain} * abs(v(VINP) - v(VINN)) : 0'
Btapn REFN 0 i='v(PHI1) < 0.9 ? {tap_n} : 0'
.ends
