# Layout

Every cell is drawn by a klayout.db script in `src/vetstage/layout/` from the same device list that the schematic is emitted from, with our own primitives. `signoff run` checks each drawn cell with the kit's DRC decks in KLayout and Magic, compares it with its schematic in Netgen and extracts it with Magic. `vetstage check-layout` adds the rules that the decks do not see. `resamp` is described in doc/resamp.md and the comparator in doc/comparator.md. This note covers the capacitor array `capdac` and the checks.

## capdac

![capdac](capdac.png)

The picture shows met2 (blue), met3 (green), capm (yellow) and met4 (red). It is drawn by `make pictures` from build/gds/capdac.gds.

The array holds the 40 active units of the sizing, 16 DAC units and 4 feedback units a side, each a 6.25 µm cap_mim_m3_1 square (81.92 fF). They sit on a grid of 8 columns and 5 rows at a pitch of 8.25 µm in both directions, inside a complete ring of 30 dummy units of the same size with both plates on VSS. The cell measures 80.9 × 65.1 µm (5265 µm² by `signoff`).

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| side | N | N | P | P | P | P | N | N |
| DAC units (rows 0, 1, 3, 4) | BN0–3 | BN4–7 | BP0–3 | BP4–7 | BP8–11 | BP12–15 | BN8–11 | BN12–15 |

The feedback units fill row 2, the middle row of every column (FP in columns 2 to 5, FN in the others). The P side takes the middle four columns and the N side the outer two at either end, so the centroids of all four groups fall exactly on the array centre. Unit i of the P side and unit i of the N side sit in the same row in mirrored columns (2 and 0, 3 and 1, 4 and 6, 5 and 7).

### Bottom plates

Each unit's bottom plate is the met3 under its capm, reaching 0.55 µm further down than the 0.14 µm margin of the other sides so that it can hold a via2 0.1 µm clear of the capm, which Magic requires, with the via's 0.49 µm met3 pad. From there the plate goes down on a met2 lane of its own, 0.2 µm wide. The five lanes of a column run under the column at a pitch of 0.5 µm, where the units' own bottom plates shield them from every top plate. Every lane starts level with the top row's via2, so each unit's wire passes the same row gaps whatever its row. Under the bottom dummy row the lanes spread to 1.2 µm, the outer ones first so that no jog crosses a lane, and end on met3 pins below the ring. The DAC units have one pin each, in groups of five per column at the column pitch of 8.25 µm, and the bottom-plate switch tiles of the stage are to be drawn to that pitch. The lanes of the feedback units go on to a met3 bus a side (FP, then FN below it).

Below the top row the lanes are of equal length and on one layer. Under the bottom dummy row and below it they are not, because the jogs and the feedback lanes differ. That part is shielded by the dummies' plates or lies away from the summing nodes, and its effect is in the extracted figures below.

### Top plates

The top plates are joined on met4. Each pair of columns of one side (0 and 1, 2 and 3, 4 and 5, 6 and 7) has a 2 µm strap across the middle of every row and a 0.4 µm riser in the gap between its two columns. The strap of a pair stops 0.2 µm short of the middle of the gap it shares with the next pair or with a dummy column. So every unit has exactly one riser beside it and a strap stub on its other side, and its bottom plate sees the same top-plate metal as any other unit's. The risers run from the gap below the first row up past the top dummy row, where the two SUMP risers end on a SUMP bus and the two SUMN risers on a SUMN bus 1.5 µm above it. No top-plate metal crosses a bottom-plate wire. The stage will reach SUMP from met5, because the SUMN bus lies over it.

### Dummies

The dummies' bottom plates are joined on met3 across every gap of the ring. The top plates of the top row are tied to their own bottom plates through via3 in a tab above each unit, on the side away from the active units. The other dummies' top plates are joined on met4 down the two side columns and along the bottom row. LVS sees 40 devices, because the dummies have both plates on one net.

### How the layout came to this

The layouts before the last row were drawn and extracted while the array was designed and never committed, so no CI run holds them. Each came from `signoff run --only drc,lvs,pex` and the extracted Cw from each bottom plate to its own summing node. The last row is the committed layout, whose figures the whole `signoff run` in CI reproduces.

| Layout | Wiring per DAC unit | Largest minus smallest, % of a unit | SUMN beyond its units |
|---|---|---|---|
| lanes from each unit's own row, one SUMP riser in the middle, SUMN risers beside the dummy columns | 3.75–4.30 fF | 0.63 | 29 fF |
| full-height lanes at 0.5 µm, 0.4 µm risers | 3.77–4.08 fF | 0.36 | 18 fF |
| the same with VSS met3 in the row gaps | 3.76–4.06 fF | 0.36 | 21 fF, and 288 capm.11 errors |
| a riser beside every column, strap stubs at the side's edges | 3.83–3.96 fF | 0.15 | 20 fF |
| a riser and a stub beside every column (the layout above) | 3.91–3.99 fF | 0.10 | 20.8 fF |

The spread came from the top-plate metal beside each unit's bottom plate, not from the lanes. The VSS strips over the row gaps changed nothing and broke capm.11, so they were dropped.

## Extracted step sizes

`make capdac-steps` reads the extracted netlist of the last `signoff run`. For every unit it adds the kit's MIM capacitance for the drawn size (2 fF/µm² over the side grown by 0.15 µm, from the kit's tt parameters) to the extracted wiring between its bottom plate and its own summing node. It fails when the sigma of a DAC group exceeds the random sigma of one unit in the sizing, or when a summing node carries more than 1.1 times the sizing's wiring allowance (20 fF) beyond its own units. A second simulation checks the report at one point: ngspice runs a 1 kHz `.ac` on the extracted netlist with 1 V on BP0 and compares the charge into SUMP, and one bare unit against the formula, each within 0.5 %.

Figures of the extraction of the layout of commit 9525073, from `make capdac-steps` after the `signoff run` of a CI run on a clean clone:

| Group | Units | Mean | Sigma | Largest minus smallest |
|---|---|---|---|---|
| P DAC | 16 | 85.862 fF | 0.0332 % | 0.1005 % (BP7 over BP0) |
| N DAC | 16 | 85.853 fF | 0.0325 % | 0.0819 % (BN3 over BN0) |
| P feedback | 4 | 85.850 fF | | |
| N feedback | 4 | 85.842 fF | | |

| Figure | Value | Bound |
|---|---|---|
| random sigma of one unit (sizing) | 0.0734 % | |
| SUMP beyond its own units | 15.99 fF | 22 fF |
| SUMN beyond its own units | 20.83 fF | 22 fF |
| P against N, DAC and feedback | +0.011 %, +0.009 % | |
| BP0 by ngspice against the report | 85.828 fF, 85.828 fF | 0.5 % |
| bare unit by ngspice against the formula | 81.920 fF, 81.920 fF | 0.5 % |

The systematic sigma is below half the random one, and the rows show the pattern left: the top row sits about 0.06 fF above the others. SUMN carries 4.8 fF more than SUMP, mostly its longer bus and the risers beside the top dummy row. Both are within the allowance, so the sizing keeps its Cp. Note that capdac alone uses 16 fF to 21 fF of the 20 fF the sizing allows for all the wiring at a summing node, which leaves almost nothing for the summing-node switch and the route to `resamp` when the stage is drawn.

## Layout checks

`vetstage check-layout GDS --cell NAME` runs the checks of that cell and prints one line, or fails with a one-line reason.

| Check | Cells | Fails when | Planted case |
|---|---|---|---|
| guard ring | resamp, comparator | no closed p+ tap ring holds every device | `guard_ring` fault |
| interdigitation | resamp, comparator | the input pair's fingers do not run ABBA in units of one or more fingers, or an end lacks a dummy on the body's net within two finger pitches | tests |
| dummy ring | capdac | a place one grid step around the active units is empty or holds a unit that is not on VSS at both plates, or a place inside holds a dummy or nothing | `dummy_ring` fault |
| centroid | capdac | the centroid of a group (P DAC, N DAC, P feedback, N feedback) lies more than a tenth of the unit pitch from the array centre in x or y | tests |

The units of `capdac` are found as capm shapes of one size on one regular grid, and their plates' nets are followed through the metals to their labels. The `dummy_ring` fault removes the top dummy row, and the check names the first empty place before any dummy that the missing row leaves floating.

## resamp's router

The router does not mirror the two halves of `resamp`, so PHI1 couples 1.24 fF into o1n and 0.89 fF into o1p. No figure misses by it yet, and the stage is not drawn, so it stays listed in signoff/pending with those figures.
