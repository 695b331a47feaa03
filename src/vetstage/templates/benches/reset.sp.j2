{#- Render context: result, the whole sizing result, and spec, the architecture choices. -#}
* reset: residue left on the resamp outputs at the end of phase 1, with a 5 mV input offset
.param vocm_nominal=0.9 vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p cfb={{ "%.6g" % (result.capacitors.feedback_f * 1e12) }}p offset=5m

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vcm VCM 0 {vocm_nominal}

* 500 ns period: phase 1 for 260 ns, phase 2 from 280 ns to 480 ns
Vphi1 PHI1 0 pulse(0 {vdd} 0 1n 1n 258n 500n)
Vphi2 PHI2 0 pulse(0 {vdd} 280n 1n 1n 198n 500n)

Vcmi common 0 {vcmi}
Voffset INP common {offset}
Rinn INN common 1

Cloadp OUTP 0 {cload + cfb}
Cloadn OUTN 0 {cload + cfb}

Xdut INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS resamp

.control
* Twenty periods, because the CMFB starts from an uncharged hold capacitor and
* takes about a dozen refreshes to bring the common mode in.
tran 1n 10u
let difference = v(OUTP) - v(OUTN)
let common = (v(OUTP) + v(OUTN)) / 2
meas tran reset_diff find difference at=9.759u
meas tran reset_common find common at=9.759u
let reset_diff_mv = abs(reset_diff) * 1000
echo "reset_diff_mv = $&reset_diff_mv"
echo "reset_vocm_v = $&reset_common"
.endc
.end
