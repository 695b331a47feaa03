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

The amplifier has no differential feedback in phase 1, so a few millivolts of offset would rail it. A transmission gate (SHN 9/0.15 µm, SHP 18/0.15 µm) shorts the outputs, and an NMOS (SO 8/0.15 µm) shorts the first-stage outputs. The output short alone is not enough. With the first stage railed, one M6 sinks far more than its share, the output common mode sags, and the residue across the short grows with every conversion. With both shorts the second stage sees almost no input, and the output short only has to absorb the second stage's own offset. This matters most at ss, −40 °C and 1.62 V, where the output gate is weak at 0.9 V.

## Sizing

`vetstage size` sizes the amplifier from spec/stage.toml, the limits of the specification and the gm/ID tables that `vetstage gmid` sweeps at every corner (W = 10 µm, VDS = 0.9 V). It writes build/sizing/stage.json and build/sizing/report.md, and `vetstage emit` turns the sizes into xschem/resamp.sch. The steps are these.

1. The unit capacitor is the smallest MIM square whose track-phase noise, 2kT(Ceq + CF + Cp)/Ceq² at 85 °C, stays within its share. The noise target is 80 % of the row 4 limit, split evenly in power between the track and the amplify phase, so each share is 141 µV.
2. The loop time constant comes from the amplify phase. After 30 ns of slewing, ln(1 V / 1 mV) + 0.7 time constants must fit into the remaining 170 ns, which gives τ = 22.3 ns. With β = CF/(CF + Ceq + Cp) the unity-gain frequency is 1/(2πβτ).
3. gm2 puts the second pole at 2.5 times the unity-gain frequency into the output load (0.25 pF, CF in series with the summing node, the hold capacitor and the junctions). The second-stage current is rounded up to whole 5 µA units, one finger each, so that M6 and M7 stay exact multiples of their replicas.
4. Cc is the larger of two bounds. The noise bound keeps 2kTγ[(1 + gm3/gm1)/(βCc) + (1 + gm7/gm6)/CL]/gA² within the amplify-phase share. The pole-splitting bound is three times the capacitance on the first-stage output. Then gm1 = 2π · UGF · Cc sets the first-stage current, again in whole units, and Cc is grown to keep the unity-gain frequency.
5. Widths come from the tables at the chosen gm/ID and L of each device. The DC gain is predicted from the swept gm/gds, and the nulling resistor is 1.5/gm2.

6. The switches are sized at ss, −40 °C and 1.62 V, the slow and cold crossing, from a conductance table that `vetstage gmid` sweeps there. The input transmission gate must settle a full-scale step to 0.05 % within phase 1, track a full-scale 100 kHz sine with a sampled SINAD of at least 62 dB, and stay within the redundancy that four sigma of comparator offset leave (93 mV). The tracking is integrated with the large-signal conductance of the gate, the integral of its small-signal conductance between the input and the held level. Every other switch gets a time constant of a ninth of its phase. These sizes wait for the stage and are not drawn yet.

At that crossing the input gate needs 104.75 µm of nfet and 209.5 µm of pfet, bound by the SINAD, because near 0.9 V both devices are almost off and the delay of the gate then depends on the signal. The NMOS that holds CF's output plate at VCM needs 50 µm for the same reason, about ten times what the 85 °C corner would ask.

Note that γ is 1.95, not the textbook 2/3. The kit's model gives an input device in weak inversion twice the drain noise of 4kT·gm·2/3, which `tests/test_sizing.py` measures again with `.noise`. With γ = 2/3 the sizing predicted half the output noise that `.noise` found, and the cross-check below failed.

Two limits of the tables matter. Fingers narrower than 2 µm lose most of their intrinsic gain against the 10 µm table. In a first sizing attempt an M6 of 0.8 µm fingers at L = 0.5 µm reached a gm/gds of 13 where the table promised 112 (operating point of the `amp_ac` deck at tt on that attempt's schematic), so the sizing now refuses a unit finger under 2 µm. It also sizes the mirror units and the first-stage common-mode pairs at a gm/ID of 20 and 22. At the 16 of that attempt the common-mode pair tails fell into triode at ss, and the second stage kept only a quarter of its current (the same deck at ss).

The cross-check runs the `amp_ac` and `amp_noise` benches at tt on the schematic netlist and compares them with the prediction (`make crosscheck`, within a factor of 1.4 either way):

| Figure | Predicted | ngspice | Ratio |
|---|---|---|---|
| DC gain A0 | 17224 (84.7 dB) | 15560 (83.8 dB) | 1.11 |
| differential output noise in the amplify-phase loop | 466 µVrms | 513 µVrms | 0.91 |

The prediction leaves out the input pair's flicker noise and the nulling resistor, which make up most of the difference.

## Results

The figures come from `signoff run signoff/stage.toml` on the tool-sized `resamp`. They are the extracted cell into 0.25 pF plus CF on each output.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain (row 1, at least 60 dB) | 83.5 dB | 81.9 dB | 84.5 dB |
| Unity-gain frequency | 32.2 MHz | 26.2 MHz | 40.2 MHz |
| Phase margin (goal at least 45°) | 67.7° | 70.1° | 65.2° |
| Output common mode at the operating point (goal 0.85 V to 0.95 V) | 0.914 V | 0.915 V | 0.913 V |
| Supply current, IBIAS included | 76.8 µA | 76.4 µA | 76.6 µA |
| Residue after phase 1 with 5 mV input offset (goal at most 100 mV) | 0.02 mV | 0.08 mV | 0.002 mV |

The layout is 78.9 × 61.3 µm (4842 µm²), inside one p+ guard ring. The input pair is one row of ABBA fingers with a separate dummy finger at each end, whose gate and diffusions are all on VSS.

The extracted unity-gain frequency at tt is 22 % below the predicted 41 MHz. The prediction does not see the wiring of the layout, and the settling bench of the stage will show whether the 22 ns loop time constant still holds.

The two benches were run once at the crossings, outside CI, on the schematic netlist. `make crossings` runs them with the kit's model sections, where ss and ff carry nominal passives:

| Crossing | Section | Temperature | Supply | DC gain | UGF | Phase margin | Output common mode | Phase-1 residue |
|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | −40 °C | 1.62 V | 84.2 dB | 39.2 MHz | 75.4° | 0.897 V | 16.7 mV |
| fast and hot at low supply | ff | 85 °C | 1.62 V | 81.8 dB | 31.8 MHz | 68.2° | 0.907 V | 0.014 mV |
| typical devices, passives high | hh | 27 °C | 1.8 V | 83.8 dB | 32.9 MHz | 79.7° | 0.904 V | 0.013 mV |
| typical devices, passives low | ll | 27 °C | 1.8 V | 83.8 dB | 39.0 MHz | 63.1° | 0.904 V | 0.013 mV |
| resistors high, capacitors low | hl | 27 °C | 1.8 V | 83.8 dB | 40.7 MHz | 73.4° | 0.904 V | 0.013 mV |
| resistors low, capacitors high | lh | 27 °C | 1.8 V | 83.8 dB | 31.5 MHz | 68.8° | 0.904 V | 0.013 mV |

With the high passives of the locked ss corner instead (`signoff sim signoff/stage.toml BENCH --schematic --corner ss --at temp=-40`), the slow and cold crossing gives 84.5 dB, a phase margin of 82° and a phase-1 residue of 33 mV. Every crossing holds row 1 and the goals. The phase-1 residue grows at the cold crossings because both output-short devices are nearly off at 0.9 V, which is where the first-stage short earns its place.
