# Comparators

The sub-ADC of the stage has 15 comparators, one at each threshold t_k = (k − 8)·125 mV for k = 1 to 15. Each is a StrongARM latch behind two small MIM capacitors a side, followed by a set-reset latch that holds the decision. The capacitors subtract the threshold, so every comparator's latch decides at the same common mode. Their input gates do not: they pass the input at its own level, and at the middle threshold (k = 8) both sit at 0.9 V, where both devices of each gate conduct least. When the latch fires, its kick returns through those gates, so they are sized for it and their pfets are low-VT devices (see "Input gates" below), and row 5 is measured at the middle threshold as well as at the outermost, and there also at the slow and cold crossing. Row 5 of the specification holds the offset sigma to at most 8 mV over 40 mismatch samples at tt, ss and ff for every comparator of the row, judged on the comparator cell. `signoff run` measures it on the extracted layout. The threshold ladder and the row of fifteen comparators form the cell `subadc`, which the whole stage places beside the MDAC (see below and doc/stage.md).

## Circuit

| Port | Direction | Purpose |
|---|---|---|
| VINP, VINN | in | the stage input |
| REFP, REFN | in | threshold taps of the ladder, VCM ± t_k / 2 |
| VCM | in | common mode of the latch inputs |
| PHI1, PHI1B | in | track phase and its complement |
| PHI1E | in | early end of the track phase, when the comparator decides |
| PHI2, PHI2B | in | amplify phase and its complement |
| D | out | high when VINP − VINN > t_k |
| VDD, VSS | supply | 1.8 V and ground |

The bottom plates of the threshold capacitors follow VINP and VINN through transmission gates in phase 1 and sit on REFP and REFN at every other time. Their top plates are the gates of the input pair, and they are reset to VCM in phase 2. The reference gates therefore stay closed until phase 1 begins, after the reset switches have opened, so the charge that the reset leaves does not depend on the tap voltage. When PHI1E falls, each gate sits at VCM + α (VIN − REF) with α = C / (C + Cgate + Cp), and the StrongARM fires.

The StrongARM fires when PHI1E falls and resets when PHI2 rises, so at the end of phase 2 its inputs are released with both sides in reset, whatever the last decision was. PHI1E and PHI2 are both low in either gap, so a small set-reset latch of NOR gates, set by PHI1 and cleared by PHI2, tells the gap after phase 1 from the gap after phase 2. With a plain NOR of PHI1E and PHI2 the StrongARM also fired in the gap after phase 2, while the bottom plates were on the taps, and left 4 mV on them when phase 1 began (ss at 85 °C). Its outputs x and y drive one inverter each, and the inverters drive a NOR latch whose output is D. The plan had a NAND latch straight on x and y, but that loads x and y by the held decision. Without any mismatch it gave an offset of 9.8 mV (an earlier sizing at tt), because the gate that holds a high output presents a different Miller load from the one that holds a low output.

## Sizing rule 3

The offset target is the smaller of the row 5 limit and the redundancy over four sigma. With PN injection the residue before amplification spans ±Δ, so the redundancy is (1 − IOR) Vr / gA = 125 mV and four sigma of it is 31 mV. The row's 8 mV is the smaller, and the tool aims at 6 mV (`offset_aim_mv` in spec/stage.toml).

The input-referred offset sigma is modelled at each corner as

σ = sqrt(σ_pair² + (σ_latch,n / G)² + (σ_latch,p / G)²) / α

where each σ is A / sqrt(W·L) of that device pair, with the coefficient A from the mismatch sweep below. The other two terms come from the corner's nfet table:

- α = C / (C + Cgate + Cp) is the share of the threshold capacitors in the latch-input node. Until PHI1E falls the tail is off and the pair's sources float up to the edge of conduction, so Cgate is the gate capacitance at the table's highest gm/ID (gm / 2πfT, overlaps included), not Cox·W·L.
- G is the gain of the pair to the latch before it regenerates. Once the tail (gate at VDD) turns on, its current flows through the pair, and the drains fall by about one threshold of the latch nfet before the latch takes over, so G = (gm/ID of the pair at that current) × VT. VT is taken where the latch nfet's gm/ID has fallen to half its weak-inversion value. The tables stop at VGS = 1.8 V, so at ff the tail is taken at 1.8 V instead of 1.98 V.

For a given offset the threshold capacitance is least at α = 1/2, and a little above it the input pair shrinks faster than the capacitors grow, so the tool holds α at 0.6 and draws the capacitors as two units a side on the 0.05 µm grid. The input pair is drawn as four fingers a side, AABBBBAA, so that p and q get the same drain junctions and neighbours, and a finger must be at least 2.5 µm wide to carry its straps, as in resamp. The pair therefore starts at 10/0.5 µm, and the tool widens it until σ meets the aim at every corner. With the kit's coefficients it stays at 10 µm, below the aim.

| Corner | Cgate | α | Tail current | Pair gm/ID | Latch VT | G | Pair | Latch nfet | Latch pfet | σ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.6 fF | 0.615 | 186 µA | 9.6 /V | 0.744 V | 7.14 | 2.96 mV | 0.93 mV | 0.83 mV | 5.23 mV |
| ss | 16.3 fF | 0.606 | 117 µA | 10.5 /V | 0.753 V | 7.87 | 2.96 mV | 0.84 mV | 0.76 mV | 5.23 mV |
| ff | 15.2 fF | 0.620 | 249 µA | 10.0 /V | 0.741 V | 7.41 | 2.96 mV | 0.89 mV | 0.80 mV | 5.16 mV |

The sized comparator has an input pair of 10/0.5 µm (four fingers a side), latch devices of 2/0.5 µm (nfet) and 4/0.5 µm (pfet), a tail of 1.5/1 µm, two threshold units of 2.5 µm a side (28.1 fF), input gates of 4.3 µm of nfet_01v8 and 8.6 µm of the low-VT pfet_01v8_lvt, 0.35 µm long and in two fingers, and tap gates of 1/2 µm. These come from build/sizing/report.md (`make size` at commit f17d128). The tail was 0.5/1 µm until the extracted cell took 14.6 ns to decide at ss, against 6.7 ns on the schematic, because of the wiring on x, y, p, q and D. Fifteen comparators add 0.42 pF to each input of the stage.

The first version of the rule took Cgate as Cox·W·L and G as a constant 3. It predicted 5.98 mV for the comparator it sized (an 8.8/0.5 µm pair, 59 fF a side), and `signoff run` at commit aae3497 measured 2.95 mV, 2.95 mV and 3.00 mV at tt, ss and ff, half of it. On that comparator the latch inputs moved by 0.85 of the input, against the 0.61 the rule had assumed, and with the tail's real current the pair's gm/ID is about 13 /V, not the 6 /V behind G = 3. Both errors pointed the same way, so the rule was mended before the circuit was touched. On the comparator of commit 26e6960 (a 7.1/0.5 µm pair) the mended rule predicted 5.88 mV at tt and the bench measured 4.77 mV. The remaining gap is in two places: α measured 0.70 at tt against the 0.62 predicted (ngspice on that cell, ±10 mV at the input), and the fitted A gives that pair 3.51 mV where the kit's own formula gives 2.87 mV.

## Input gates

When PHI1E falls, the tail turns on, the pair's sources fall from the edge of conduction to ground, and their gate-source capacitance pulls both top plates down by about 0.25 V. The threshold capacitors pass that kick to the bottom plates, and the input gates pull them back to the input. The kick is common to both sides, but the two gates differ by their mismatch, so part of it arrives as a difference, and the latch takes it as offset. It is largest at the middle threshold, where both devices of each gate pass 0.9 V and conduct least. Sizing rule 3 leaves the gates out, because it holds the bottom plates ideal.

The gates are therefore sized with the same C/W as the MDAC's input gate, which sizing rule 4 sizes at the slow and cold crossing (the built MDAC gate misses the rule's 62 dB sampled SINAD there, as "Residue amplifier", Sizing, step 6 says): 199.45 µm for Ceq = 1.311 pF gives 4.3 µm of nfet and 8.6 µm of pfet for the 28.1 fF of a side (`comparator.input_gate`). The bottom plates then also follow the input with the MDAC's delay at every level. The tap gates charge the bottom plates through the gap and phase 2 and carry no kick while the latch decides, so they stay at 1/2 µm.

Scratch runs of the offset bench's deck on the comparator's schematic at commit 61d29ea show the gate at work, at threshold 0 and tt, seeds 1 to 40, with only the input gates' width changed. The bottom plates' largest dip is from the nominal run.

| Input gate (nfet/pfet) | Offset sigma, 40 samples | Bottom plates' largest dip |
|---|---|---|
| 1/2 µm, as drawn before | 8.80 mV | 81 mV |
| 1.5/3 µm | 5.23 mV | |
| 2/4 µm | 4.47 mV | |
| 2.5/5 µm | 4.22 mV | 36 mV |
| 4/8 µm | 3.99 mV | 23 mV |
| 9.55/19.1 µm | 3.85 mV | |

With the widest gates the 3.85 mV left is the pair's and the latch's. The gates' share, the quadrature difference, is 7.9 mV at 1 µm, 1.7 mV at 2.5 µm and 1.1 mV at 4 µm, so it falls faster than the dip alone, as the relative mismatch of each gate also falls with its width. At ss the 1/2 µm gates gave 10.4 mV on the schematic and the 2.5/5 µm gates 4.4 mV.

That sweep used standard pfets. At the slow and cold crossing (ss, −40 °C, 1.62 V) a standard pfet passes 0.9 V near its own threshold, and so does the nfet with 0.72 V of gate drive, so the kick returns through two small conductances that the gates' mismatch makes unequal, and the pair, whose gates fall with the kick, is nearly starved. With standard devices the stretch row `comparator_offset_cold` read 14.3 mV there, against the 8 mV of row 5 (`signoff sim signoff/stage.toml offset --samples 40` at commit 3f88000). The input gates' pfets are therefore low-VT devices, pfet_01v8_lvt, at the least length that the kit allows them, 0.35 µm (poly.1b), and lvtn covers each with 0.18 µm to spare (lvtn.4b). Scratch runs of the offset bench's decks, as `signoff sim` wrote them, on the extracted comparator of commit 7a0a104 at that crossing, at threshold 0 over the same 40 seeds and with the sign-off's ngspice settings, with only the input gates' models changed in the netlist (and a low-VT pfet at 0.35 µm):

| Input gate devices | Offset sigma, 40 samples |
|---|---|
| standard nfet and pfet | 14.33 mV |
| low-VT nfet, standard pfet | 14.19 mV |
| standard nfet, low-VT pfet | 4.76 mV |
| low-VT nfet and pfet | 5.38 mV |

The pfet carries the gate at mid-scale there, so only the pfets are low-VT. ngspice draws the mismatch of each instance in turn, and the offsets of these cases follow the standard case's only loosely sample by sample (correlations of 0.40, −0.02 and 0.13 in the order of the table), so each figure has the 11 % sampling error of a sigma from 40 samples. The kit gives the low-VT pfet a mismatch coefficient of 10.89 mV·µm against 5.856 mV·µm for the standard pfet (models_global.spice).

## Mismatch of the input devices

`vetstage gmid` measures the threshold mismatch of nfet_01v8 and pfet_01v8 beside the gm/ID tables and writes build/gmid/mismatch.csv and build/gmid/mismatch.json. For each device one ngspice session loads the kit at tt with mismatch on (section tt_mm, seed 1) and holds 200 pairs of identical devices at each of five sizes. Every device is a single finger, diode-connected, with bulk on source and its own ideal current source. The current is the same per square (I·L/W = 1 µA for the nfet and 0.25 µA for the pfet), which puts every size at a gm/ID of 13 to 17 /V. One `op` is run, and each device's threshold (`vth` of the BSIM4 instance, which carries the drawn `delvto`) and VGS (VSG for the pfet) are read from the raw file. The table gives the sigma of the difference within a pair over the 200 pairs, so each figure has a sampling error of about 5 %.

The kit draws the shift of each instance as sw_mm_vth0 · N(0, 1) / sqrt(W·L) with W and L in µm, where sw_mm_vth0 is 3.356 mV·µm for nfet_01v8 and 5.856 mV·µm for pfet_01v8 (models_global.spice). For the nfet the model then multiplies the shift by a size factor, (0.008·8/L + 0.992)·(0.035·7/W + 0.965)·(0.001·56/(W·L) + 0.999), which is 2.36 at 1/0.15 µm and 1.10 at 4/1 µm. The pfet's shift is not scaled. The kit column below is sqrt(2) · sw_mm_vth0 · factor / sqrt(W·L) for the difference of two devices. For example, at nfet 4/1 µm it is 1.414 × 3.356 × 1.098 / 2 = 2.61 mV.

| Device | W/L (µm) | W·L (µm²) | σ(ΔVT) (mV) | σ(ΔVGS) (mV) | kit (mV) |
|---|---|---|---|---|---|
| nfet_01v8 | 1/0.5 | 0.5 | 10.85 | 10.69 | 10.11 |
| nfet_01v8 | 2/0.5 | 1 | 5.42 | 5.35 | 6.10 |
| nfet_01v8 | 6/0.5 | 3 | 3.49 | 3.44 | 3.14 |
| nfet_01v8 | 4/1 | 4 | 2.54 | 2.51 | 2.61 |
| nfet_01v8 | 2/2 | 4 | 2.68 | 2.67 | 2.68 |
| pfet_01v8 | 1/0.5 | 0.5 | 12.59 | 12.52 | 11.71 |
| pfet_01v8 | 2/0.5 | 1 | 7.36 | 7.33 | 8.28 |
| pfet_01v8 | 6/0.5 | 3 | 5.29 | 5.27 | 4.78 |
| pfet_01v8 | 4/1 | 4 | 4.03 | 4.03 | 4.14 |
| pfet_01v8 | 2/2 | 4 | 4.15 | 4.17 | 4.14 |

The fit of σ(ΔVT) = A / sqrt(W·L) by least squares on 1/sqrt(W·L) through the origin gives 6.62 mV·µm for the nfet, with a largest residual of 31 % (relative to the measured sigma), and 8.43 mV·µm for the pfet, with 15 %. The sizes are those of the comparator's devices, at 0.5 µm and longer. An earlier set that began at 1/0.15 µm fitted the nfet at 10.07 mV·µm with a residual of 98 %, because the size factor makes the short device's sigma 2.4 times what the law would carry from the longer ones, and the shortest device has the largest weight in the fit. That run measured the 2/0.5 µm nfet at 6.75 mV against 5.42 mV here. Four sweeps of that size alone (`mismatch.sweep` with the sizes 2/0.5 µm and 1/0.5 µm, 200 pairs, seeds 1 to 4) gave 6.55, 5.96, 6.14 and 5.86 mV against 6.10 mV by the kit's formula, so the 5.42 mV of this table is a low draw, some two sampling sigmas down. One seed sets each fit, so we take the coefficients as known to about 10 %. `mismatch.load` returns the fitted A of each device, and fails on a missing or garbled file, a missing device, a coefficient that is not positive, or a summary that no longer fits its table.

The figures are from `vetstage gmid --out build/gmid` at commit aae3497. The two mismatch sessions took 55 s of wall time beside the gm/ID sweeps. `tests/test_mismatch.py` runs the 1/0.15 µm and 4/1 µm nfet against the kit's formula, size factor included, in about 13 s.

## Layout

The comparator is drawn by `src/vetstage/layout/comparator.py` from its device list, with the row builder (`layout/builder.py`) and router that resamp uses. It is 2403 µm² inside one p+ guard ring on VSS, and the extracted netlist of `signoff run` at commit f17d128 holds 257 fF of wiring capacitance. The rows are mirrored about the input pair's axis. From the bottom they hold the NOR latch with the clock latch in the middle, then the input switches with the tail, then the reset, latch and switch pfets, and at the top the input pair with the latch nfets and the top-plate reset switches. The pair is one row of fingers AABBBBAA with a dummy at each end, and `vetstage check-layout` reads that order back from the GDS. The four threshold capacitors sit above the pair in one row, P N N P, all the same way round. Their plates run down to four met2 buses of one length, and every lead crosses every bus. The ports are low on both sides, each P-side port level with its N-side one. The two low-VT pfets of the input gates each lie under their own lvtn, which encloses the diffusion by 0.18 µm (lvtn.4b); the 1.6 µm that the row builder leaves between devices keeps it clear of the standard devices beside them (lvtn.3a, lvtn.3b), and `tests/test_comparator_layout.py` checks that nothing else lies under lvtn.

The latch inputs float through phase 1, so 0.1 fF more coupling from a clock into one of them than into the other moves the offset by about 4 mV. The router therefore draws the N side of gp, p, x, bp and the inputs as the mirror image of the P side. It routes every other net as its own mirror image as far as its pins allow, and keeps all other wiring two tracks clear of gp and gn. No route may run among the capacitors' leads either. Before that keep-out, PHI2 dropped past the lead of one N-side plate and VCM past a P-side one, and the extracted cell had an offset of −27 mV without mismatch. Equalising the couplings of gp and gn in a copy of the extracted netlist brought it to +4.6 mV, which pointed at the leads. Note that the capacitors all face the same way, so their leads are not mirror images, and gp still sees 0.5 fF more to VSS and 0.4 fF more to bn than gn does.

## The offset bench (row 5)

The `offset` testbench (`xschem/tb_comparator_offset.sch`) holds the comparator at its outermost threshold, k = 15, t = 0.875 V, with both taps driven through the largest source resistance of the sized ladder, the middle tap at ss (41.2 kΩ). Until commit 26056e1 it took 25 kΩ, a quarter of the 100 kΩ that 10 µA would allow. It starts at the end of a phase 2, whose state the operating point already holds, then runs a gap and a whole phase 1 with PHI1E falling 5 ns before its end. The input is the threshold plus an overdrive, and D is read 19 ns after phase 1 ends. Eleven such runs in one ngspice session search the overdrive over ±40 mV by halving, which leaves 0.039 mV, and the middle of the last interval is printed as `offset_mv`. A trip point outside the bracket prints an `Error:` line.

Two more runs follow. At 1 mV past the trip point, `decision_ns` is the time from PHI1E falling to D rising through half the supply. With a full-scale input the other way (−1 V), the bottom plates swing furthest when they return to the taps in the gap after phase 1, and `kickback_mv` is the larger tap error when the next phase 1 begins, which is what the threshold carries. The overdrive of that run is −1 V less the threshold of the run, which the control block reads through `.csparam`, so it holds at the threshold that `signoff` sets. Before commit 61782b0 it was −1 V less the outermost threshold at every threshold, so at threshold 0 it drove 1.875 V: VINN at 1.84 V, over the 1.62 V supply at ss, where the pfet of the input gate conducted into the tap. That gave 1.3 mV of kickback at ss on the comparator as it was drawn before (1.28 mV extracted, 1.30 mV on its schematic), and 8.7 mV with the wider gates of the first attempt at the middle comparator's offset; neither was the comparator's. `tap_peak_mv` is the largest tap error during that time and is printed for information only; it is the bottom plates' charge arriving through the tap's resistance, and it decays within about 10 ns. Every run starts with the latch holding a low decision.

`signoff run` runs the bench on 40 mismatch samples at tt, ss and ff for row 5 at comparator 15, again at threshold 0 for comparator 8 (the stretch row `comparator_offset_middle`, with its goal at the 8 mV of row 5), at threshold 0 at the slow and cold crossing (the stretch row `comparator_offset_cold`: the ss corner's devices, supply and passives at −40 °C, 40 samples, its goal at 8 mV), and once at each corner without mismatch for the stretch rows `kickback` (locked, at most 2 mV) and `decision_time` (our own, with a goal at the 15 ns that the comparator gets before the DES). `make offset-check` then holds the measured sigma at tt within a factor of 1.4 either way of the predicted one. `tests/test_offset.py` runs the bench on a stand-in comparator with a known offset, an RC on D and known tap currents: offsets of both signs, a trip point just inside and just past the bracket either way, the decision time against its RC by hand, and the larger of two unequal tap errors in both orders. `tests/test_comparator_cell.py` runs the cell on the kit at tt and checks that the StrongARM fires only from PHI1E falling to PHI2 rising and that D holds its decision through phase 2.

`signoff sim signoff/stage.toml offset --schematic --samples 40` ran the 123 runs of the three corners in 327 s of user time on the development machine, 2.7 s a run. A run of the same deck with the whole combined model library (`.lib ... tt_mm`) takes about 12 s, most of it loading the models, so the bench relies on the sign-off header's shorter model list.

## Results

`signoff run signoff/stage.toml` on the extracted comparator at commit f17d128, on the development machine, with the taps behind the sized ladder's 41.2 kΩ. The offsets without mismatch at comparator 8 come from `signoff sim signoff/stage.toml offset --samples 0 --at threshold=0` on the same tree.

| Figure | tt | ss | ff |
|---|---|---|---|
| Row 5 at comparator 15, offset sigma of 40 samples (at most 8 mV) | 4.75 mV | 4.42 mV | 5.39 mV |
| Row 5 at comparator 8 (threshold 0), offset sigma of 40 samples (`comparator_offset_middle`, at most 8 mV) | 4.65 mV | 4.34 mV | 5.22 mV |
| Predicted by sizing rule 3 | 5.23 mV | 5.23 mV | 5.16 mV |
| Mean offset of the 40 samples, comparators 15 and 8 | +1.08 mV, +5.43 mV | −0.89 mV, +4.70 mV | +4.05 mV, +6.83 mV |
| Offset without mismatch, comparators 15 and 8 | +2.09 mV, +6.46 mV | +0.06 mV, +5.57 mV | +5.45 mV, +8.07 mV |
| Decision time for 1 mV at comparator 15 (goal at most 15 ns) | 9.1 ns | 9.7 ns | 9.7 ns |
| Kickback on the threshold tap (at most 2 mV) | 0.023 mV | 0.029 mV | 0.016 mV |

At the slow and cold crossing the row `comparator_offset_cold` gives 4.12 mV at comparator 8 (see "Crossings"). The same 40 samples at the thresholds between, on the same comparator with both taps behind 41.2 kΩ (`signoff sim signoff/stage.toml offset --samples 40 --at threshold=0.125,0.25,0.5,0.75` on the tree of commit f17d128, which also runs the slow and cold row at each), lie in the same band. The negative thresholds are the mirror image and were not run.

| Threshold | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| 0.125 V (comparator 9) | 4.60 mV | 4.34 mV | 5.29 mV | 4.13 mV |
| 0.25 V (comparator 10) | 4.60 mV | 4.35 mV | 5.34 mV | 4.67 mV |
| 0.5 V (comparator 12) | 4.69 mV | 4.35 mV | 5.38 mV | 4.63 mV |
| 0.75 V (comparator 14) | 4.72 mV | 4.42 mV | 5.41 mV | 4.61 mV |

`vetstage offset-check` on the sign-off runs of comparator 15 took the ratio of measured to predicted sigma at tt as 0.91, within the factor of 1.4. The rule leaves the input gates out (see "Input gates").

With standard pfets in the input gates (commit 9a7e360) the same run gave 4.97, 4.64 and 5.60 mV at comparator 15, 5.07, 4.45 and 5.56 mV at comparator 8, offsets without mismatch at comparator 8 of +2.71, +1.43 and +4.08 mV, and decision times of 8.1, 9.1 and 8.1 ns. The low-VT pfets, 0.35 µm long, add 0.6 ns to 1.6 ns to the decision time and about 4 mV to the offset at threshold 0 (see "Long Monte Carlo").

## Long Monte Carlo

`make mc-long` runs row 5 on 400 samples per corner outside CI (`signoff sim signoff/stage.toml offset --samples 400`), on the extracted comparator, at comparator 15 for row 5, at threshold 0 for comparator 8 (the row `comparator_offset_middle`) and at threshold 0 at the slow and cold crossing (the row `comparator_offset_cold`). On the tree of commit f17d128 its offset runs took 16 minutes on the 8-core development machine.

| Figure | tt | ss | ff | slow and cold |
|---|---|---|---|---|
| Comparator 15, offset sigma of 400 samples | 5.31 mV | 4.87 mV | 6.06 mV | |
| Comparator 15, mean | +2.11 mV | +0.00 mV | +5.27 mV | |
| Comparator 15, lowest and highest sample | −16.3 mV, +19.1 mV | −16.7 mV, +15.5 mV | −15.8 mV, +24.8 mV | |
| Comparator 8, offset sigma of 400 samples | 5.17 mV | 4.73 mV | 5.84 mV | 4.45 mV |
| Comparator 8, mean | +6.45 mV | +5.59 mV | +8.03 mV | +7.00 mV |
| Comparator 8, lowest and highest sample | −11.3 mV, +23.1 mV | −10.8 mV, +20.8 mV | −11.9 mV, +27.0 mV | −7.7 mV, +21.0 mV |

Every figure meets row 5, and all but comparator 15 at ff (6.06 mV) meet the sizing's 6 mV aim. With standard pfets in the input gates (commit 9a7e360) the same run gave 5.18, 4.82 and 5.83 mV at comparator 15 and 5.27, 4.51 and 5.82 mV at comparator 8, so the low-VT pfets, whose kit mismatch coefficient is nearly twice the standard pfet's, leave the sigma within the 3.5 % sampling error of 400 samples except at ff, where comparator 15 reads 4 % higher. They move the mean at threshold 0 up by 3.8 mV to 4.1 mV at every corner (it was +2.68, +1.47 and +3.99 mV), and the mean at comparator 15 by −0.4 mV to +1.4 mV. The 40 samples of CI read within the sampling error of a sigma from 40 samples (11 %) of these. With four sigma and the mean, a threshold moves by up to 31 mV (comparator 8 at ff), within the 125 mV of redundancy.

## Crossings

`make crossings` runs the `offset` bench without mismatch on the extracted comparator of the last `signoff run` at the six crossings (build/crossings/comparator.md), with the taps behind 41.2 kΩ. On the tree of commit f17d128 (the whole of `make crossings` took 9 minutes on 8 cores):

| Crossing | Offset | Decision time | Kickback | Tap peak |
|---|---|---|---|---|
| slow and cold (ss, −40 °C, 1.62 V) | 1.39 mV | 13.9 ns | 0.017 mV | 681 mV |
| fast and hot at low supply (ff, 85 °C, 1.62 V) | 2.75 mV | 7.5 ns | 0.273 mV | 740 mV |
| typical devices, capacitors high (hh, lh) | 2.13 mV | 8.2 ns | 0.023 mV | 746 mV |
| typical devices, capacitors low (ll, hl) | 2.68 mV | 10.2 ns | 0.021 mV | 733 mV |

The comparator holds no resistor, so the resistor corner changes nothing there. Every crossing meets the 15 ns of the decision time and the 2 mV of kickback. With standard pfets in the input gates (commit 9a7e360) the same runs gave decision times of 12.7, 6.9, 7.4 and 9.1 ns and kickbacks of 0.017, 0.040, 0.021 and 0.020 mV in the order of the table. The offset without mismatch at k = 15 comes from the two input gates passing 1.34 V and 0.46 V, the one mostly through its pfet and the other mostly through its nfet, so the two sides see the latch's kick through different resistances.

Row 5 itself runs at the slow and cold crossing in `signoff run`, as the stretch row `comparator_offset_cold`: comparator 8 at threshold 0, 40 mismatch samples at the ss corner's devices, supply and high passives at −40 °C. On the extracted comparator it gives 4.12 mV of offset sigma, with a mean of +6.14 mV, against the 8 mV of row 5 (`signoff run signoff/stage.toml` at commit f17d128). `make crossings` does not run mismatch samples.

## The threshold ladder and the row

The thresholds come from 32 res_high_po_0p35 segments between VREFP and VREFN. Comparator k takes tap 16 + 2(k − 8) as REFP and tap 16 − 2(k − 8) as REFN, where tap j lies j segments above VREFN, so REFP − REFN = (k − 8)·125 mV. `vetstage gmid` sweeps the resistor at five lengths per corner (build/gmid/resistor_CORNER.csv), and the sizing fits R = R_end + r·L at each corner and takes the shortest segment, on a 0.05 µm step, that keeps the ladder at its aim of 8 µA at every corner. The aim leaves a fifth of the 10 µA limit for spread beyond the kit's corners.

| Corner | R_end | r | Segment at 3.6 µm | Ladder current | Middle tap |
|---|---|---|---|---|---|
| tt | 963 Ω | 995 Ω/µm | 4545 Ω | 6.88 µA | 36.4 kΩ |
| ss | 1069 Ω | 1133 Ω/µm | 5146 Ω | 6.07 µA | 41.2 kΩ |
| ff | 853 Ω | 853 Ω/µm | 3922 Ω | 7.97 µA | 31.4 kΩ |
| slow and cold | 933 Ω | 935 Ω/µm | 4299 Ω | 7.27 µA | 34.4 kΩ |

The cell `subadc` holds that ladder and the fifteen comparators, comparator k deciding D(k−1), and takes its five clocks from the MDAC's buffers inside `stage`. Each comparator keeps its own window latch, and the row's one clock generator comes with the sub-ADC's layout. The `subadc` testbench (`xschem/tb_subadc_subadc.sch`) runs the cell with ideal clocks, from the end of a phase 2, over two warm-up and eight measured conversions. Each input lies half a threshold step (62.5 mV) from its nearest thresholds, at ±7.5, ±3.5, ±0.5 and ±5.5 steps in alternating sign, so every bottom plate swings far when it returns to its tap. It prints:

- `comparators_ua`, the row's average current from VDD, and `clocks_ua`, the charge that the five clock sources deliver into the comparators' gates and clock wiring, which the stage's buffers draw from VDD. Their sum is `row_ua`.
- `ladder_ua` and `ladder_return_ua`, out of VREFP and into VREFN, which differ by the charge that the bottom plates take from the taps, and `vcm_ua`. `subadc_ua` adds them all by magnitude, as the `power` bench counts its sources.
- `tap_error_mv`, the largest change of a used tap from its value at the operating point when PHI2 falls, which is when the threshold capacitors keep it, and `tap_dc_error_mv`, the largest tap error at the operating point against the ideal division.
- `decision_errors`, the number of wrong decisions in the middle of each phase 2.
- `row_decision_ns`, the row's decision time: from PHI1E at the cell's port falling through half the supply to the slowest D, 1 mV past each comparator's own trip point. The trip points differ by a few millivolts without mismatch, so the bench first finds the trip points of comparators 1, 8 and 15 by a binary search over ±20 mV (ten one-conversion runs each, 0.04 mV left), then times each 1 mV past it and prints each one's figure and the slowest. Comparators 1 and 15 are the ends of the row and 8 sits on the ladder's middle tap, where the source resistance is largest. A trip point at the bracket's edge prints an `Error:` line and no figure.

`tests/test_subadc.py` runs the bench on a stand-in `subadc` of ideal resistors and ideal comparators with known offsets and delays: no errors and no tap change unloaded, tap errors from steady tap currents against a nodal analysis of the ladder (for two unequal loads in both orders), decision errors with offsets of ±60 mV (none) and ±70 mV (seven), the clock charge of known capacitors against C·V·f, trip points at ±19.9 mV found and at ±20.1 mV refused, and the decision time of two slow comparators in both orders against RC·ln 2. A ladder whose taps do not give the comparators' thresholds, and a comparator count other than the sizing's, are refused when the testbench is emitted.

In `signoff run` the cell runs on its schematic, with the comparator's schematic inside it, because `subadc` has no layout yet (`signoff run signoff/stage.toml` at commit f17d128):

| Figure | tt | ss | ff |
|---|---|---|---|
| Row from VDD | 3.89 µA | 3.65 µA | 4.24 µA |
| Row's clock charge, overstated (see below) | 8.63 µA | 10.15 µA | 13.98 µA |
| Ladder out of VREFP, into VREFN | 6.79 µA, 7.16 µA | 5.96 µA, 6.40 µA | 7.91 µA, 8.20 µA |
| `subadc_ua` (goal at most 36 µA) | 26.5 µA | 26.2 µA | 34.3 µA |
| Tap error when PHI2 falls (goal at most 2 mV) | 0.003 mV | 0.047 mV | 0.005 mV |
| Wrong decisions (goal none) | 0 | 0 | 0 |
| Trip points of comparators 1, 8 and 15 | −0.96, −0.02, +0.92 mV | −0.92, −0.02, +0.88 mV | −0.68, −0.02, +0.68 mV |
| Decision time of comparators 1, 8 and 15 | 3.85, 3.99, 3.96 ns | 4.31, 4.45, 4.43 ns | 3.46, 3.41, 4.54 ns |
| Row decision time (goal at most 15 ns) | 3.99 ns | 4.45 ns | 4.54 ns |

The same bench on fifteen extracted comparators, when it still placed them itself, gave the figures below (`signoff sim signoff/stage.toml subadc` at commit 26056e1). The extracted row draws 15.3 µA to 18.9 µA against 6.5 µA to 7.9 µA on the schematic, because about 160 fF of a comparator's clock charge is extracted wiring, and the extracted comparator decides in 7.3 ns to 8.5 ns at 1 mV against 4 ns to 5 ns on the schematic. So the schematic row above understates both, until `subadc` is laid out and signed off on its extraction.

| Figure, extracted comparators | tt | ss | ff |
|---|---|---|---|
| Row from VDD | 8.62 µA | 8.02 µA | 9.27 µA |
| Row's clock charge | 8.45 µA | 7.27 µA | 9.61 µA |
| Ladder out of VREFP, into VREFN | 6.90 µA, 7.22 µA | 6.11 µA, 6.43 µA | 7.99 µA, 8.29 µA |
| `subadc_ua` (goal at most 36 µA) | 31.2 µA | 27.8 µA | 35.2 µA |
| Tap error when PHI2 falls (goal at most 2 mV) | 0.072 mV | 0.355 mV | 0.012 mV |
| Wrong decisions (goal none) | 0 | 0 | 0 |

The row's allowance in spec/stage.toml is therefore 20 µA, and `power_mdac` adds that allowance and twice the ladder's aim (36 µA in all) for its mismatch samples. The goal `subadc_current` holds the measured `subadc_ua` to the same 36 µA at every corner, and a test holds the goal and the bench's allowance equal.

At the crossings `make crossings` runs the `subadc` bench on the sub-ADC's schematic (build/crossings/subadc.md, on the tree of commit f17d128):

| Crossing | Row decision time (1, 8, 15) | Row | Ladder | `subadc_ua` | Tap error | Wrong decisions |
|---|---|---|---|---|---|---|
| slow and cold (ss, −40 °C, 1.62 V) | 8.17, 8.05, 8.23 ns | 11.43 µA | 7.23 µA | 26.2 µA | 0.97 mV | 0 |
| fast and hot at low supply (ff, 85 °C, 1.62 V) | 3.53, 3.46, 3.44 ns | 13.78 µA | 6.35 µA | 26.9 µA | 0.44 mV | 0 |
| passives high (hh) | 3.53, 3.55, 3.48 ns | 14.89 µA | 5.95 µA | 27.2 µA | 0.034 mV | 0 |
| passives low (ll) | 4.50, 4.55, 4.53 ns | 12.67 µA | 7.97 µA | 28.9 µA | 0.003 mV | 0 |
| resistors high, capacitors low (hl) | 4.50, 4.56, 4.53 ns | 14.04 µA | 5.98 µA | 26.3 µA | 0.002 mV | 0 |
| resistors low, capacitors high (lh) | 3.53, 3.48, 3.48 ns | 15.35 µA | 7.93 µA | 31.6 µA | 0.003 mV | 0 |

Every crossing meets the row's goals of 15 ns, 36 µA and 2 mV. Out of VREFP the ladder stays under its 8 µA aim on the schematic (7.97 µA at most), but into VREFN, with the charge that the bottom plates take from the taps, it reads 8.28 µA and 8.35 µA at the passives-low and resistors-low crossings (listed as `vetstage:crossings:ladder_aim`). At the slow and cold crossing comparator 8 decides in 8.05 ns, where with standard pfets in its input gates it took 16.5 ns (commit 9a7e360): its input sits at 0.9 V, where a standard pfet is nearly off at that crossing. With the 1/2 µm gates (20.5 ns, commit a836a45) a probe showed its bottom plates following the top plates down from 0.90 V to 0.72 V when the tail fired, so most of the 1 mV was lost before the latch regenerated. Note that every conversion of `power` at the same crossing decided right, with 62.5 mV of overdrive.

The row's clock charge is overstated. `clocks_ua` averages the part of each clock source's current that flows out of it, and between the edges that current chatters about zero. A probe of the `subadc` run at ff (`signoff run` at commit f17d128) found 590 fC leaving PHI1B on its rising edge, against 407 fC with standard pfets, and another 3.9 pC counted between the edges of each period, where the net charge is −1.6 fC. So the 9.4 µA that PHI1B adds to `clocks_ua` there holds about 1.2 µA of edge charge. The goal of 36 µA is held against the overstated figure, and the bench's measurement is listed as `vetstage:review:clock_charge`.

### The row inside the stage

`stage` places `subadc` beside `mdac`, so the row's threshold capacitors load the input source (1 kΩ a side in every testbench) and its clock gates load the MDAC's buffers. The `power` bench of the whole stage runs the row with the MDAC and a DES in the testbench, and counts the wrong decisions, the select margin and the edge order (doc/stage.md). Bringing the row in was held back at first because a flat stage costs several times as much per transient: one `power` run at tt took 68 s of one core on `stage` against 16 s on `mdac`, and one `settle` run about 50 s against 12 s (doc/stage.md gives every bench). The stage therefore runs only the binding rows at the three corners, and everything that repeats a bench runs on `mdac`, with `vetstage equivalence` holding the two cells to the same figures.
