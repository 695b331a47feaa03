# Residue amplifier `resamp`

`resamp` is the fully differential two-stage Miller OTA of the MDAC. An NMOS pair (M1P, M1N) with PMOS current-source loads (M3P, M3N) drives an NMOS common-source second stage (M6P, M6N) with PMOS loads (M7P, M7N). Each side is compensated by a MIM capacitor (CCP, CCN) in series with a high-resistance poly nulling resistor (RZP, RZN). The output common mode is set by a switched-capacitor loop on the second-stage loads, and the first-stage common mode by a continuous-time loop on the first-stage loads. All bias currents are mirrored from the 5 µA that flows into IBIAS.

## Ports

| Port | Direction | Purpose |
|---|---|---|
| INP, INN | in | summing nodes, at VCMI in phase 1 |
| OUTP, OUTN | out | residue |
| VCM | in | output common mode, 0.9 V |
| IBIAS | in | 5 µA bias current into a diode-connected NMOS |
| PHI1, PHI2 | in | non-overlapping clocks, active high |
| VDD, VSS | supply | 1.8 V and ground |

OUTP follows INP, so the stage closes its loop from OUTN to INP through CF.

## Common-mode loops

The output loop is the usual switched-capacitor one. The hold capacitors CMP and CMN (6 × 6 µm, 77 fF) sit between the outputs and `ctrl`, the gate of M7P and M7N. In phase 2 the sample capacitors CSP and CSN (4 × 4 µm, 35 fF) are charged to VCM − `vbref`, where `vbref` is the gate voltage of a diode-connected copy of M7 at the design current. In phase 1 they are put in parallel with the hold capacitors. Each refresh moves the held level a third of the way to VCM − `vbref`, so the loop settles in about a dozen conversions after power-up. The refresh is done in phase 1, when the outputs are shorted, to keep the charge sharing out of the amplify phase.

The first-stage loop holds the first-stage outputs at `vref1`, the gate voltage of MNR, a diode-connected copy of M6 at one sixth of its current. Two NMOS pairs (MA1/MB1 and MA2/MB2) compare each first-stage output with `vref1`, and the reference halves drive the diode MPC that biases M3P and M3N. The second-stage current therefore follows the replica, and `ctrl` ends up near `vbref`.

Note that the output loop does not reduce a mismatch between M6 and its replica. Such a mismatch moves `ctrl` away from `vbref`, and the output common mode moves by the same amount. The `amp_ac` bench prints the output common mode at its operating point and stops the run when it is more than 100 mV from VCM.

## Phase-1 reset

The amplifier has no differential feedback in phase 1, so a few millivolts of offset would rail it. A transmission gate (SHN 21/0.15 µm, SHP 42/0.15 µm) shorts the outputs, and an NMOS (SO 16/0.15 µm) shorts the first-stage outputs. The output short alone is not enough. With the first stage railed, one M6 sinks far more than its share, the output common mode sags, and the residue across the short grows with every conversion. With both shorts the second stage sees almost no input, and the output short only has to absorb the second stage's own offset. This matters most at ss, −40 °C and 1.62 V, where the output gate is weak at 0.9 V. The two shorts also set the gain that the amplifier keeps in phase 1, gm1/(2 G_SO) × gm2/(2 G_SH). CF ties each summing node to the opposite output, so that gain multiplies CF on the summing node while it comes back from a full-scale input step, and the sizing holds it to 1 at that crossing (doc/stage.md, Step recovery).

## Sizing

`vetstage size` sizes the amplifier from spec/stage.toml, the limits of the specification and the tables that `vetstage gmid` sweeps at every locked corner and at the slow and cold crossing (ss, −40 °C, 1.62 V). The gm/ID tables hold nfet_01v8 and pfet_01v8 of W = 10 µm in four 2.5 µm fingers at VDS = 0.9 V, because the drawn fingers are 2.5 µm to 4 µm wide and a single 10 µm finger carries about 6 % more current per µm. Each row holds VGS, the current per µm, gm/ID, gm/gds, fT and the gate-drain overlap capacitance per µm. A second sweep per corner gives the current of an nfet mirror at L = 1 µm against its output voltage. It writes build/sizing/stage.json and build/sizing/report.md, and `vetstage emit` turns the sizes into the schematics and testbenches. The steps are these.

1. The noise target is 80 % of the row 4 limit. Its split in power between the track and the amplify phase is searched over twelve fractions, and the split that draws the least stage current while meeting rows 2 to 4 at every corner wins. For each split the unit capacitor is the smallest MIM square whose track-phase noise, 2kT(Ceq + CF + Cp)/Ceq² at 85 °C, stays within the track share, and Cc is the larger of the amplify-phase noise bound and three times the first-node capacitance.
2. VCMI balances the tail's drain voltage against the pair's at the two ends of the input common mode, over all four corners, and is capped where the summing-node NMOS would need more than 20 µm at the slow and cold crossing. The switch sets it at 0.80 V. The balance point lies above 0.9 V.
3. The amplifier is built from whole units of the 5 µA bias current. For every count of first-stage and second-stage units, from the fewest up, the widths are drawn from the tt tables at the chosen gm/ID and L of each device. Each locked corner then takes its own tables at those widths and currents. The tail current comes from the mirror sweep at the tail's drain voltage, and the first-stage loop passes the shortfall on to the second stage by lowering the first-stage outputs by 2(1 − m)/(gm/ID of a sense pair). The Cc and the unit capacitors take the corner's MIM capacitance from the kit's parameter files.
4. A small-signal model of one side (first node, nulling node, output) gives the open-loop unity-gain frequency into amp_ac's load, the loop crossover and phase margin with β = CF/(CF + Ceq + Cp), and the exact linear step response of the closed loop. Slewing takes the half step at the slower of 2I₁/Cc and I₂/(CL + Cc). The design must slew within 30 ns, keep a loop phase margin of 60°, and settle to the smaller of 0.03 % and 0.05 % × exp(−0.1 × t/τ) at every corner, where t/τ counts the time constants spent in linear settling. The second bound covers a unity-gain frequency 10 % lower than predicted, which is what the cross-check allows. The settling figure that is held against the bound has gm1 scaled by the layout allowance of 0.93 (the extracted over the schematic unity-gain frequency of the previous resamp).
5. The nulling resistor is 2/gm2, and the DC gain is predicted from the swept gm/gds. The closed-loop gain error of the stage adds the input device's gate-drain capacitance times the first stage's gain to Cp, because at the end of the amplify phase the first-stage outputs stand still and that Miller capacitance loads the summing node (doc/stage.md, Gain error).
6. The switches are sized at the slow and cold crossing from a conductance table that `vetstage gmid` sweeps there. The input transmission gate must settle a full-scale step to 0.05 % within phase 1, track a full-scale 100 kHz sine with a sampled SINAD of at least 62 dB, and stay within the redundancy that four sigma of comparator offset leave (93 mV). The 62 dB is what the sizing's conductance model predicts for the gate it sizes; the built gate, tracking a full-scale 100 kHz sine at the slow and cold crossing, fails it. Its error lies near mid-scale, where both devices of each gate pass VCM close to their thresholds. It is sized once at a reference Ceq and scaled, because every figure of the gate depends on C/W alone. The output short is the narrowest transmission gate of whole 3 µm fingers that holds the phase-1 gain to 1 at VCM, with the first-stage short at the second stage's gate voltage. The summing-node reset is a transmission gate that sees CF times one plus that gain. It must keep a ninth of the early phase as its time constant, and bring a full-scale kick, (VREFP − VREFN) Ceq/(Ceq + CF + Cp), back within the settling error (1 mV) in half the early phase, by the integral of its conductance over the span. Every other switch gets a time constant of a ninth of its phase.

The search chose a track share of 0.25 of the noise power, which draws 103.2 µA for the whole stage against 105.4 µA at 0.2 and 112.2 µA at 0.3 (build/sizing/report.md). A smaller track share needs a larger Ceq and so wider input gates, whose clock charge grows, and a larger one leaves less noise to the amplify phase, so Cc and the currents that drive it grow. The choice is close: with the layout allowance at 0.94 instead of 0.93 the split of 0.3 won by 1 µA.

The stage current that the search minimises adds C·VDD·f at 1.98 V of every gate that the clocks charge once a period, with the gate capacitance per µm taken from the 0.15 µm rows of the tables. The select logic's clocked inputs and the clock buffers' own load are estimates in spec/stage.toml until the power bench measures them. The comparators, the ladder and the reference charge enter with the plan's budget.

Note that γ is 1.95, not the textbook 2/3. The kit's model gives an input device in weak inversion twice the drain noise of 4kT·gm·2/3, which `tests/test_sizing.py` measures again with `.noise`.

Fingers narrower than 2 µm lose most of their intrinsic gain against the table, so the sizing refuses a unit finger under 2 µm. The mirror units and the first-stage common-mode pairs are sized at a gm/ID of 20 and 22, because at 16 the common-mode pair tails fell into triode at ss.

Every ngspice run of the project sets `ngbehavior=hsa`, as signoff and the kit's xschem set-up do. Without it resamp's operating point at tt moved by 30 mV and its second stage carried 16 % more current than in the sign-off runs.

### Cross-check

`make crosscheck` runs the amp_ac and amp_noise testbenches on the schematic netlist and holds the prediction against them. A0 and the output noise are held at tt within a factor of 1.4 either way. The unity-gain frequency is held at tt and at the locked ss corner (85 °C, 1.62 V, passives high) within 10 %, because a miss of 1.4 times would leave row 2 at 2.6 times its limit.

| Figure | Predicted | ngspice | Ratio |
|---|---|---|---|
| DC gain A0 at tt | 17550 (84.9 dB) | 14790 (83.4 dB) | 1.19 |
| differential output noise in the amplify-phase loop at tt | 632.5 µVrms | 642.4 µVrms | 0.98 |
| unity-gain frequency at tt | 39.40 MHz | 37.16 MHz | 1.06 |
| unity-gain frequency at ss | 31.91 MHz | 30.49 MHz | 1.05 |

Before this model the unity-gain frequency was predicted 17 % high at tt. Three causes were found and put into the model rather than into a margin: the tail mirror loses about 8 % at a drain voltage of 0.17 V, the first-stage loop turns that into a 16 % loss of second-stage current, and the 2.5 µm fingers carry 6 % less current per µm than the 10 µm finger of the old tables. The model still puts the phase margin 5° to 10° above the schematic.

## Results

The figures come from `signoff run signoff/stage.toml` at commit 63d221b on the tool-sized `resamp` (one first-stage unit and four second-stage units per side, Cc = 330 fF, VCMI = 0.80 V). They are the extracted cell into 0.25 pF plus CF on each output.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain (row 1, at least 60 dB) | 83.4 dB | 81.9 dB | 84.3 dB |
| Unity-gain frequency | 34.8 MHz | 28.6 MHz | 42.7 MHz |
| Phase margin (goal at least 45°) | 53.3° | 57.0° | 49.3° |
| Output common mode at the operating point (goal 0.85 V to 0.95 V) | 0.920 V | 0.920 V | 0.919 V |
| Supply current, IBIAS included | 66.6 µA | 66.4 µA | 66.2 µA |
| Residue after phase 1 with 5 mV input offset (goal at most 100 mV) | 0.002 mV | 0.008 mV | below 0.001 mV |

The layout is 66.1 × 58.1 µm (3845 µm²), inside one p+ guard ring. The input pair is one row of ABBA fingers with a separate dummy finger at each end, whose gate and diffusions are all on VSS. The extracted unity-gain frequency is 0.923 times the schematic's at tt and at ss (`signoff sim signoff/stage.toml amp_ac --schematic` at commit 63d221b), a little under the layout allowance of 0.93 that the sizing uses, because the wider phase-1 shorts add wiring on the outputs.

The phase margin of this open-loop bench is lowest at ff, 4.3° above its goal. The sizing's model puts it at 70.5° there, so the model is 21° optimistic after extraction (18.6° on the schematic, which gives 51.9°, and 2.5° more from the wiring). In the stage the loop closes with β = 0.19, where the margin is far larger, and the settling of the stage (doc/stage.md) shows no ringing. The amplifier draws 66 µA, not the 75 µA of its units, because its second stage carries 16.8 µA per side instead of 20 µA at tt (amp_ac's operating point on the schematic). The sizing's model of the first-stage loop puts it at 17.7 µA and the tail at 9.2 µA.

The two benches were run once at the crossings, outside CI, on the extracted resamp of the last `signoff run` (`make crossings`, which writes build/crossings/resamp.md). It uses the kit's model sections, where ss and ff carry nominal passives. At commit 63d221b (`crossings.run` on build/signoff/stage/netlists/resamp.spice):

| Crossing | Section | Temperature | Supply | DC gain | UGF | Phase margin | Output common mode | Phase-1 residue |
|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | −40 °C | 1.62 V | 84.5 dB | 37.7 MHz | 51.9° | 0.921 V | 2.0 mV |
| fast and hot at low supply | ff | 85 °C | 1.62 V | 80.7 dB | 31.4 MHz | 52.4° | 0.921 V | 0.003 mV |
| typical devices, passives high | hh | 27 °C | 1.8 V | 83.4 dB | 32.7 MHz | 59.8° | 0.920 V | 0.002 mV |
| typical devices, passives low | ll | 27 °C | 1.8 V | 83.4 dB | 37.2 MHz | 46.7° | 0.920 V | 0.002 mV |
| resistors high, capacitors low | hl | 27 °C | 1.8 V | 83.4 dB | 38.3 MHz | 51.5° | 0.920 V | 0.002 mV |
| resistors low, capacitors high | lh | 27 °C | 1.8 V | 83.4 dB | 31.7 MHz | 54.3° | 0.920 V | 0.002 mV |

Every crossing holds row 1 and the goals. The phase margin is lowest with the passives low (46.7°), where the smaller Cc raises the unity-gain frequency toward the second pole. Before the nulling resistor went from 1.5/gm2 to 2/gm2 it was 44.0° there (at commit 8a88514), under the 45° goal. The phase-1 residue is largest at the cold crossing, where both output-short devices are weakest at 0.9 V. It was 6.1 mV there with the narrower shorts.
