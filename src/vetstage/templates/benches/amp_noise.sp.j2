{#- Render context: result, the whole sizing result, and spec, the architecture choices. -#}
{%- set caps = result.capacitors -%}
* amp_noise: output noise of resamp in its amplify-phase feedback, for the sizing cross-check
.param vocm_nominal=0.9 vcmi={{ result.levels.amplifier_common_mode_v }} ibias=5u
.param ceq={{ "%.6g" % (caps.ceq_f * 1e12) }}p cf={{ "%.6g" % (caps.feedback_f * 1e12) }}p cp={{ "%.6g" % (caps.parasitic_f * 1e12) }}p cload={{ "%.6g" % (spec.stage.load_f * 1e12) }}p

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vcm VCM 0 {vocm_nominal}
Vphi1 PHI1 0 0
Vphi2 PHI2 0 {vdd}
Vstim stimulus 0 0 ac 1

* feedback network of the amplify phase, DAC plates on AC ground
Cfbp INP OUTN {cf}
Cfbn INN OUTP {cf}
Csump INP stimulus {ceq}
Csumn INN 0 {ceq}
Cparp INP 0 {cp}
Cparn INN 0 {cp}
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

* DC bias of the summing nodes, nulling the differential output; noiseless, so that
* only the amplifier's own noise is integrated
Efold fold 0 OUTN OUTP 1
Rlow fold lowpass 1e12 noisy=0
Clow lowpass 0 1
Ebiasp biasp 0 vol='vcmi + 0.5*v(lowpass)'
Ebiasn biasn 0 vol='vcmi - 0.5*v(lowpass)'
Rbiasp biasp INP 1e12 noisy=0
Rbiasn biasn INN 1e12 noisy=0

* stored charge on the CMFB hold capacitors, as in amp_ac
Eholdp holdp xdut.ctrl VCM xdut.vbref 1
Rholdp holdp OUTP 1e8 noisy=0
Eholdn holdn xdut.ctrl VCM xdut.vbref 1
Rholdn holdn OUTN 1e8 noisy=0

Xdut INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS resamp

.control
op
let vod = (v(OUTP) - v(OUTN)) * 1000
if abs(vod) > 10
  echo "Error: differential output out of range at the operating point"
end
noise v(OUTP, OUTN) Vstim dec 20 10k 10g 1
setplot noise2
let total_uv = onoise_total * 1e6
echo "output_noise_uvrms = $&total_uv"
setplot noise1
let band = length(frequency)
echo "noise_points = $&band"
.endc
.end
