{#- Render context: result, the whole sizing result, and spec, the architecture choices. -#}
* amp_ac: open-loop gain and phase of resamp, differential loop closed at DC only
.param vocm_nominal=0.9 vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p cfb={{ "%.6g" % (result.capacitors.feedback_f * 1e12) }}p

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vcm VCM 0 {vocm_nominal}
Vphi1 PHI1 0 0
Vphi2 PHI2 0 {vdd}

* input drive, the loop closes through a 1 TOhm / 1 F low-pass on the output
Einp INP 0 vol='vcmi + 0.5*v(lowpass) + 0.5*v(stimulus)'
Einn INN 0 vol='vcmi - 0.5*v(lowpass) - 0.5*v(stimulus)'
Vstim stimulus 0 0 ac 1
Efold fold 0 OUTN OUTP 1
Rlow fold lowpass 1e12
Clow lowpass 0 1

* Stored charge on the CMFB hold capacitors, as the steady-state VCM - vbref.
* 100 MOhm rather than 1 TOhm, because the off phase-1 switches leak picoamps into ctrl,
* which across 1 TOhm would move the operating point by volts.
Eholdp holdp xdut.ctrl VCM xdut.vbref 1
Rholdp holdp OUTP 1e8
Eholdn holdn xdut.ctrl VCM xdut.vbref 1
Rholdn holdn OUTN 1e8

* next-stage sampling capacitor and CF of the sizing
Cloadp OUTP 0 {cload + cfb}
Cloadn OUTN 0 {cload + cfb}

Xdut INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS resamp

.control
op
let vocm = (v(OUTP) + v(OUTN)) / 2
let vod = (v(OUTP) - v(OUTN)) * 1000
let supply = -i(Vdd)
echo "op_vocm_v = $&vocm"
echo "op_vod_mv = $&vod"
* The DC loop nulls the output, so the input it settles at is the input offset.
let offset = (v(INP) - v(INN)) * 1000
echo "op_offset_mv = $&offset"
* An output outside the second stage's linear swing, or a differential output
* that the DC loop did not null, means a railed amplifier, and its ac is void.
let lowest = min(v(OUTP), v(OUTN))
let highest = max(v(OUTP), v(OUTN))
if lowest < 0.3 | highest > 1.5
  echo "Error: output outside 0.3 V to 1.5 V at the operating point"
end
if abs(vod) > 10
  echo "Error: differential output out of range at the operating point"
end
let current_ua = supply * 1e6
echo "amp_current_ua = $&current_ua"

ac dec 40 1 1e9
let gain = db(v(OUTP) - v(OUTN))
let phase = 180 / pi * cph(v(OUTP) - v(OUTN))
meas ac dc_gain_db find gain at=1
meas ac ugf when gain=0 fall=1
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf / 1e6
let phase_margin = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
