# Stage

The stage is the MDAC of the first pipeline stage without its sub-ADC. Each side has sixteen DAC units and four CF units of cap_mim_m3_1 in `capdac`, all with their top plates on the summing node, and `resamp` amplifies the residue. In the track phase every bottom plate follows its input through a transmission gate while the summing nodes sit at VCMI. In the amplify phase each bottom plate goes to VREFP or VREFN by its select, and CF closes the loop. The residue is VOUTP − VOUTN = gA (Vin − Σ Δ_i x_i) with x_i = +1/2 when X_i is high, Δ_i = 2 C_i / Σ C_j and gA = Ceq/CF = 4.

The stage is drawn by `vetstage emit` from the sizing result (`xschem/stage.sch`, `xschem/capdac.sch`). Neither cell is laid out yet, so every figure below is from the schematic.

## Ports

| Port | Direction | Purpose |
|---|---|---|
| VINP, VINN | in | differential input, common mode 0.9 V ± 0.1 V |
| VOUTP, VOUTN | out | residue |
| VREFP, VREFN | in | DAC references, 1.4 V and 0.4 V |
| VCM | in | output common mode, 0.9 V |
| VCMI | in | amplifier input common mode, chosen by the sizing (0.80 V) |
| IBIAS | in | 5 µA into resamp's bias diode |
| PHI1, PHI1E, PHI2 | in | non-overlapping clocks, active high |
| X0 to X15 | in | DAC selects from the DES, high for +1/2 |
| VDD, VSS | supply | 1.8 V and ground |

The comparator outputs D[14:0] and the threshold ladder come with the sub-ADC. `capdac` has a VSS port that no schematic device uses, because its layout will carry a ring of dummy units on VSS whose coupling to the plates must reach the stage's ground.

## Switches and select logic

Every unit of a side has its own three bottom-plate switches: a transmission gate to the input on the buffered phase 1, a PMOS to VREFP and an NMOS to VREFN. The input gate that the sizing gives for a whole side is shared out over its sixteen units. A NAND of phi2 and the select drives the PMOS and a NOR of phi2b and the select drives the NMOS, so neither reference switch can close outside phase 2. The N side takes the complement of X_i from an inverter per unit, so unit i of the two sides always goes to opposite references. With the same select on both sides the DAC would cancel.

The summing nodes go to VCMI through an NMOS on the buffered PHI1E, which opens 5 ns before the input gates for bottom-plate sampling.

CF is tied to the opposite output, with no switch in series. In phase 1 it is reset by resamp's output and first-stage shorts while the summing node sits at VCMI. The other arrangement puts CF's output plate behind a phase-2 switch and holds it at VCM in phase 1. That switch sits inside the amplify loop, and at the slow and cold crossing its pole would sit near the loop crossover (design review of the stage plan, finding 11). We built the tied arrangement only and ran `settle` at that crossing after a conversion of the opposite residue and for a small residue (below). It passes, so the switched arrangement was not drawn.

## Clock buffers

The three clock inputs enter through the stage's own inverter chains, which make phi1d, phi1b, phi1ed, phi1eb, phi2d and phi2b. Every switch gate is therefore driven from the stage's VDD, and its charge is drawn from the stage's supply. The buffered true clocks are not named phi1 and phi2, because SPICE ignores case and those names would join the input ports. The sizes are in spec/stage.toml under `[cells.clock_buffer]`. At ss, −40 °C and 1.62 V every buffered clock rises and falls (10 % to 90 %) within 0.6 ns, and phi1ed falls 5.20 ns before phi1d (an ngspice run of the settle deck with edge measurements added, on the current schematic).

## Input common mode

The differential input is specified at a common mode of 0.9 V ± 0.1 V. The sampling capacitors carry the input common mode into the amplify phase, where the references average 0.9 V, so a common mode of 1.0 V moves the summing nodes down by 0.1 V × Ceq/(Ceq + CF + Cp), about 79 mV. The sizing chooses VCMI so that the tail of resamp keeps its headroom at both ends of that range, but no higher than the summing-node switch allows at the slow and cold crossing, where its NMOS is nearly off near 0.9 V. That gives 0.80 V.

## Timing after PHI1E falls

The selects X are due 25 ns after PHI1E falls. Of that time the comparator gets 15 ns from the falling edge to a settled latch output at ss, −40 °C and 1.62 V, and the DES with the select drivers gets 10 ns. A bench that derives X from the extracted D outputs through a DES model with that delay waits for the sub-ADC.

## Settling (row 2)

The `settle` testbench (`xschem/tb_stage_settle.sch`, netlisted to build/benches/settle.spice) runs 24 conversions of alternating residues so that resamp's CMFB settles, then the largest negative residue, then the largest positive one with a last amplify phase of 2 µs. The settling error is the difference between the residue 200 ns into that phase and at 2 µs, in percent of the 2.0 V full scale. The largest residue is 0.85 V, which stands for an ideal 0.5 V plus a comparator error of 87.5 mV that the redundancy absorbs. A full 1 V would put an output within a few millivolts of the window below, because resamp resets its outputs about 20 mV above VCM.

The run fails with an `Error:` line when the 2 µs value is more than 1 % from gA (Vin − Σ Δ_i x_i) computed from the bench's own stimulus, when an output leaves 0.4 V to 1.4 V in the last two amplify phases, or when the output common mode still moves by more than 1 mV per conversion. The input offset of resamp is represented by three sigma of it, as a differential shift of the input referred through (Ceq + CF + Cp)/Ceq. The sigma is 1.65 mV, from `op_offset_mv` of amp_ac over 30 fixed-seed mismatch samples at tt on the schematic (`signoff sim signoff/stage.toml amp_ac --schematic --samples 30`). That run was made on an earlier sizing of resamp (the same units, VCMI at 0.81 V, Cc 9 % larger). The same command on the current resamp gives 1.54 mV, so the bench keeps the larger value. The phase-1 state that the offset leaves is covered by the `reset` bench, which puts 5 mV (three sigma) at resamp's input.

## Results

`signoff run signoff/stage.toml` runs `settle` at tt, ss and ff on the schematic, because the stage has no layout yet. Row 2 stays on the pending list until the extracted stage meets it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling error (row 2, at most 0.05 %) | 0.00035 % | 0.0064 % | 0.00004 % |
| Settling error with the input common mode at 0.8 V | 0.00018 % | 0.0049 % | 0.00004 % |
| Settling error with the input common mode at 1.0 V | 0.0010 % | 0.0102 % | 0.00004 % |
| Settling error for a residue of 0.15 V (ss only) | | 0.0005 % | |
| Gain error of the 2 µs value against gA (Vin − Σ Δ_i x_i) | −0.042 % | −0.061 % | −0.060 % |
| Lowest and highest output | 0.486 V, 1.363 V | 0.480 V, 1.356 V | 0.490 V, 1.369 V |

The deck runs at ngspice's default tolerances. With reltol at 1e-4 and 1e-5 the settling error moved from 0.00641 % to 0.00648 % and 0.00648 % at ss, and from 0.00035 % to 0.00035 % and 0.00035 % at tt (ngspice runs of the netlisted deck on the schematic), so the figure is not limited by the solver.

The input common-mode rows and the small residue are stretch rows of our own, each held by a goal at the row 2 limit (`signoff/stage.toml`). The sizing predicted 0.0005 %, 0.0053 % and 0.00002 % for the schematic at the three corners (build/sizing/report.md), so the model is within a factor of 1.3 at ss, where the row is decided.

The same bench ran once at the crossings, outside CI (`make crossings`, which writes build/crossings/stage.md), with the kit's model sections:

| Crossing | Case | Settling error | Gain error | Lowest and highest output |
|---|---|---|---|---|
| slow and cold (ss, −40 °C, 1.62 V) | plain | 0.00013 % | −0.186 % | 0.484 V, 1.360 V |
| slow and cold | input common mode 0.8 V | 0.00003 % | −0.163 % | 0.494 V, 1.370 V |
| slow and cold | input common mode 1.0 V | 0.0023 % | −0.207 % | 0.434 V, 1.310 V |
| slow and cold | residue 0.15 V | below 0.00001 % | 0.034 % | 0.836 V, 1.013 V |
| fast and hot at low supply (ff, 85 °C, 1.62 V) | plain | 0.0010 % | −0.068 % | 0.485 V, 1.360 V |
| typical devices, passives high (hh) | plain | 0.0022 % | −0.041 % | 0.486 V, 1.362 V |
| typical devices, passives low (ll) | plain | 0.000005 % | −0.044 % | 0.486 V, 1.364 V |
| resistors high, capacitors low (hl) | plain | 0.000015 % | −0.044 % | 0.487 V, 1.364 V |
| resistors low, capacitors high (lh) | plain | 0.0017 % | −0.041 % | 0.485 V, 1.362 V |

Every crossing holds row 2 with a wide margin. The gain error grows to about −0.2 % at the slow and cold crossing, where the high output leaves about 0.26 V across the second-stage PMOS load at 1.62 V. It stays well inside the bench's 1 %, and the estimator removes a static gain error, but it is the first figure to watch when the output range grows.
