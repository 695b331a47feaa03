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

CF is tied to the opposite output, with no switch in series. In phase 1 it is reset by resamp's output and first-stage shorts while the summing node sits at VCMI. The plan also allows CF's output plate behind a phase-2 switch, held at VCM in phase 1. That arrangement puts a switch inside the amplify loop, whose pole at the slow and cold crossing would sit near the loop crossover (second design review, finding 11). We built the tied arrangement only and ran `settle` at that crossing after a conversion of the opposite residue and for a small residue (below). It passes, so the switched arrangement was not drawn.

## Clock buffers

The three clock inputs enter through the stage's own inverter chains, which make phi1d, phi1b, phi1ed, phi1eb, phi2d and phi2b. Every switch gate is therefore driven from the stage's VDD, and its charge is drawn from the stage's supply. The buffered true clocks are not named phi1 and phi2, because SPICE ignores case and those names would join the input ports. The sizes are in spec/stage.toml under `[cells.clock_buffer]`. At ss, −40 °C and 1.62 V every buffered clock rises and falls within 0.52 ns in the settle bench, and phi1ed falls 5.17 ns before phi1d (a run of the settle deck with edge measurements added, on the schematic sized with Cu = 68.4 fF).

## Input common mode

The differential input is specified at a common mode of 0.9 V ± 0.1 V. The sampling capacitors carry the input common mode into the amplify phase, where the references average 0.9 V, so a common mode of 1.0 V moves the summing nodes down by 0.1 V × Ceq/(Ceq + CF + Cp), about 79 mV. The sizing chooses VCMI so that the tail of resamp keeps its headroom at both ends of that range, but no higher than the summing-node switch allows at the slow and cold crossing, where its NMOS is nearly off near 0.9 V. That gives 0.80 V.

## Timing after PHI1E falls

The selects X are due 25 ns after PHI1E falls. Of that time the comparator gets 15 ns from the falling edge to a settled latch output at ss, −40 °C and 1.62 V, and the DES with the select drivers gets 10 ns. A bench that derives X from the extracted D outputs through a DES model with that delay waits for the sub-ADC.

## Settling (row 2)

The `settle` testbench (`xschem/tb_stage_settle.sch`, netlisted to build/benches/settle.spice) runs 24 conversions of alternating residues so that resamp's CMFB settles, then the largest negative residue, then the largest positive one with a last amplify phase of 2 µs. The settling error is the difference between the residue 200 ns into that phase and at 2 µs, in percent of the 2.0 V full scale. The largest residue is 0.85 V, which stands for an ideal 0.5 V plus a comparator error of 87.5 mV that the redundancy absorbs. A full 1 V would put an output within a few millivolts of the window below, because resamp resets its outputs about 20 mV above VCM.

The run fails with an `Error:` line when the 2 µs value is more than 1 % from gA (Vin − Σ Δ_i x_i) computed from the bench's own stimulus, when an output leaves 0.4 V to 1.4 V in the last two amplify phases, or when the output common mode still moves by more than 1 mV per conversion. The input offset of resamp is represented by three sigma of it, as a differential shift of the input referred through (Ceq + CF + Cp)/Ceq. The sigma is 1.65 mV, from `op_offset_mv` of amp_ac over 30 fixed-seed mismatch samples at tt on the schematic (`signoff sim signoff/stage.toml amp_ac --schematic --samples 30`). The phase-1 state that the offset leaves is covered by the `reset` bench, which puts 5 mV (three sigma) at resamp's input.

The results of the sign-off run are in the next section. `make crossings` runs the same bench at the crossings outside CI.
