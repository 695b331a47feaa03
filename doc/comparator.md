# Comparators

The sub-ADC of the stage has 15 comparators, one at each threshold (k − 8)·125 mV for k = 1 to 15. The sizing reserves four sigma of comparator offset out of the stage's redundancy (`comparator_sigmas` in spec/stage.toml), and row 5 of the specification (`comparator_offset` in signoff/stage.limits.toml) holds the offset sigma to at most 8 mV over 40 mismatch samples at every corner. A comparator's offset is usually set by the threshold mismatch of its input pair, so sizing rule 3 starts from the kit's mismatch coefficient. The comparator cell itself is not drawn yet.

## Mismatch of the input devices

`vetstage gmid` measures the threshold mismatch of nfet_01v8 and pfet_01v8 beside the gm/ID tables and writes build/gmid/mismatch.csv and build/gmid/mismatch.json. For each device one ngspice session loads the kit at tt with mismatch on (section tt_mm, seed 1) and holds 200 pairs of identical devices at each of five sizes. Every device is a single finger, diode-connected, with bulk on source and its own ideal current source. The current is the same per square (I·L/W = 1 µA for the nfet and 0.25 µA for the pfet), which puts every size at a gm/ID of 13 to 17 /V. One `op` is run, and each device's threshold (`vth` of the BSIM4 instance, which carries the drawn `delvto`) and VGS (VSG for the pfet) are read from the raw file. The table gives the sigma of the difference within a pair over the 200 pairs, so each figure has a sampling error of about 5 %.

The kit draws the shift of each instance as sw_mm_vth0 · N(0, 1) / sqrt(W·L) with W and L in µm, where sw_mm_vth0 is 3.356 mV·µm for nfet_01v8 and 5.856 mV·µm for pfet_01v8 (models_global.spice). For the nfet the model then multiplies the shift by a size factor, (0.008·8/L + 0.992)·(0.035·7/W + 0.965)·(0.001·56/(W·L) + 0.999), which is 2.36 at 1/0.15 µm and 1.10 at 4/1 µm. The pfet's shift is not scaled. The kit column below is sqrt(2) · sw_mm_vth0 · factor / sqrt(W·L) for the difference of two devices. For example, at nfet 4/1 µm it is 1.414 × 3.356 × 1.098 / 2 = 2.61 mV.

| Device | W/L (µm) | W·L (µm²) | σ(ΔVT) (mV) | σ(ΔVGS) (mV) | kit (mV) |
|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 | 0.15 | 31.11 | 29.75 | 28.87 |
| nfet_01v8 | 1/0.5 | 0.5 | 8.974 | 8.845 | 10.11 |
| nfet_01v8 | 2/0.5 | 1 | 6.753 | 6.669 | 6.10 |
| nfet_01v8 | 4/1 | 4 | 2.536 | 2.510 | 2.61 |
| nfet_01v8 | 2/2 | 4 | 2.681 | 2.671 | 2.68 |
| pfet_01v8 | 1/0.15 | 0.15 | 20.69 | 18.57 | 21.38 |
| pfet_01v8 | 1/0.5 | 0.5 | 10.42 | 10.36 | 11.71 |
| pfet_01v8 | 2/0.5 | 1 | 9.169 | 9.130 | 8.28 |
| pfet_01v8 | 4/1 | 4 | 4.030 | 4.033 | 4.14 |
| pfet_01v8 | 2/2 | 4 | 4.147 | 4.173 | 4.14 |

The fit of σ(ΔVT) = A_VT / sqrt(W·L) by least squares on 1/sqrt(W·L) through the origin gives the coefficients below. The residual is the largest difference between the fit and a measured sigma, relative to that sigma.

| Device | A_VT (mV·µm) | Largest residual | sqrt(2) · sw_mm_vth0 (mV·µm) |
|---|---|---|---|
| nfet_01v8 | 10.07 | 98.5 % (at 4/1) | 4.75 |
| pfet_01v8 | 8.008 | 12.7 % (at 2/0.5) | 8.28 |

The pfet follows the Pelgrom law to within about twice the sampling error. The nfet does not, because of the size factor. Its fit is set by the 1/0.15 µm pair, which has the largest 1/sqrt(W·L), so the fitted A_VT is 1.5 to 2 times what the devices of 1 µm² and more show (6.75, 5.07 and 5.36 mV·µm, against 4.75 × 1.1 to 1.3 from the kit). An nfet input pair should therefore be checked against the row of its own size, or against the kit's formula, rather than against the fitted A_VT. `mismatch.load` returns the fitted A_VT of each device, and fails on a missing or garbled file, a missing device, or a coefficient that is not positive.

Note that σ(ΔVGS) is within a few percent of σ(ΔVT) down to L = 0.5 µm, as expected for a pure threshold shift at a fixed current. At L = 0.15 µm it is 4 % to 10 % lower, because a diode's VDS rises with its VGS, and the low gm/gds of the short device lets it reach its current with a little less overdrive.

The figures are from `vetstage gmid --out build/gmid --jobs 1` at commit f2d894e. The two mismatch sessions took 45 s on one core, and `tests/test_mismatch.py` repeats the 1/0.15 µm and 4/1 µm nfet sizes against the kit's formula in about 13 s.
