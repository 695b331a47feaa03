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

## Hand sizing

The sizes are in `src/vetstage/sizing/resamp_hand.toml`, and the calculation behind them is short.

- Currents follow the stage budget: 20 µA in the tail (four 5 µA units) and 30 µA in each second-stage branch (six times the 5 µA replica). The mirror unit is 4 fingers of 4/2 µm. At that size the tail keeps a saturation voltage near 0.08 V, below the 0.11 V to 0.15 V left under the input pair at VCMI = 0.75 V.
- The settling budget asks for a loop time constant of at most 22 ns. With β near 0.19 that is a unity-gain frequency of about 40 MHz. M1 (8 fingers of 5/1 µm) runs in weak inversion at gm/ID ≈ 20, so gm1 ≈ 200 µS at 10 µA. For 40 MHz that gives Cc = gm1 / (2π · 40 MHz) ≈ 0.8 pF. We take 16 × 16 µm (0.52 pF) for margin on speed, which puts the unity-gain frequency near 60 MHz.
- The second pole is gm2 / CL. The load is 0.25 pF plus CF (0.164 pF) plus the hold capacitors, so about 0.45 pF. M6 (6 fingers of 2/0.5 µm) at 30 µA and gm/ID ≈ 14 gives gm2 ≈ 420 µS, which puts the second pole near 150 MHz, 2.5 times the unity-gain frequency.
- The nulling resistor is about 1/gm2. We use 3.5 µm of 0.35 µm high-resistance poly, which is 10 squares at 320 Ω plus the heads, about 3.5 kΩ. That moves the zero into the left half plane.
- The gain is gm1/(gds1 + gds3) × gm6/(gds6 + gds7). From the operating point at tt this is 200 µS / 1.6 µS × 425 µS / 3.6 µS ≈ 127 × 118, or 83 dB. Lengths of 1 µm (M1), 2 µm (M3), 0.5 µm (M6) and 1 µm (M7) leave 20 dB over row 1.
- The output short is scaled from a 4/8 µm gate that measured 6.4 kΩ at ss and 0.9 V. At 9/18 µm it is 2.9 kΩ, under the 3 kΩ of the plan.

## Results

The figures come from `signoff run signoff/stage.toml`. They are the extracted `resamp` into 0.25 pF plus CF on each output.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain (row 1, at least 60 dB) | 82.9 dB | 81.6 dB | 83.5 dB |
| Unity-gain frequency | 54.8 MHz | 44.2 MHz | 68.7 MHz |
| Phase margin (goal at least 45°) | 67.0° | 71.1° | 62.7° |
| Output common mode at the operating point (goal 0.85 V to 0.95 V) | 0.912 V | 0.914 V | 0.911 V |
| Supply current, IBIAS included | 95.3 µA | 94.9 µA | 95.0 µA |
| Residue after phase 1 with 5 mV input offset (goal at most 100 mV) | 0.03 mV | 0.14 mV | 0.004 mV |

The layout is 72.5 × 62.9 µm (4566 µm²), inside one p+ guard ring. The input pair is one row of ABBA fingers with a separate dummy finger at each end, whose gate and diffusions are all on VSS.

We also ran the two benches once at the crossings, on the schematic netlist, with `signoff sim signoff/stage.toml BENCH --schematic --corner C --at ...`. At ss, −40 °C and 1.62 V the DC gain is 83.2 dB and the phase-1 residue 58 mV. At ff, 85 °C and 1.62 V the DC gain is 81.0 dB and the phase margin 59°. The passives-against-transistors crossing was not run.
