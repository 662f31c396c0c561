# Primitive cells

Every cell below was built by `make` and passed DRC (the kit's KLayout deck
and Magic's full rules) and LVS (Magic extraction and netgen) in the sign-off
run of commit 7792dd1, made by `.ci/run` on a clean clone with `signoff run
signoff/miller_ota.toml`. The size is the bounding box of the drawn layout
and the area is the figure that sign-off reports.

## Cells

| Cell | Use | Size (um) | Area (um2) |
|---|---|---|---|
| `cm_pair_pfet_w5_l2_f4x2_d1` | OTA input pair, n-well on the source | 27.11 x 18.33 | 496.9 |
| `cm_pair_nfet_w2_l0p15_f2x2_d1` | latch-like nfet pair | 6.97 x 11.97 | 88.2 |
| `cm_pair_nfetlvt_w1_l0p15_f2x2_d1_split` | split-source pair | 8.79 x 10.83 | 100.2 |
| `cm_pair_nfet_w0p42_l0p15_f2x2_d1` | smallest pair | 6.97 x 8.81 | 65.4 |
| `cm_pair_nfet_w10_l8_f16x2_d4` | largest pair | 335.59 x 27.97 | 9477.4 |
| `cm_mirror_nfet_w2_l4_r1x1_d1` | 1:1 OTA load mirror | 29.19 x 10.87 | 327.4 |
| `cm_mirror_pfetlvt_w1_l1_r1x6x25_d1` | 1:6:25 lvt pfet mirror | 88.35 x 10.09 | 891.5 |
| `cm_mirror_nfet_w0p42_l0p15_r1x1_d1` | smallest mirror | 6.09 x 7.71 | 50.5 |
| `cm_mirror_nfet_w10_l8_r1x6x25_d4` | largest mirror | 600.11 x 27.73 | 16798.1 |
| `cm_fet_nfet_w5_l0p5_f8_d1` | second-stage nfet, 8 fingers | 11.31 x 8.71 | 103.6 |
| `cm_fet_nfet_w0p42_l0p15_f2_d1` | smallest fet | 5.23 x 4.13 | 24.0 |
| `cm_fet_nfet_w10_l8_f32_d4` | largest fet | 334.71 x 13.71 | 4676.0 |
| `cm_mimcap_u11p03_2x2_g4` | 1 pF group with its dummy ring | 48.41 x 46.92 | 2271.2 |
| `cm_mimcap_u11p03_2x4_g4x4` | 2 x 1 pF in common centroid | 73.62 x 46.92 | 3454.5 |
| `cm_mimcap_u1_1x1_g1` | smallest MiM array | 7.10 x 4.96 | 35.2 |
| `cm_mimcap_u20_6x6_g6x6x6x6x6x6` | largest MiM array | 175.05 x 166.16 | 29085.5 |
| `cm_res_xhpo_w1p41_l4p375_s4` | 27 kOhm, bias core | 11.99 x 10.47 | 131.3 |
| `cm_res_xhpo_w1p41_l1p5_s2` | 5 kOhm, Rz | 8.47 x 7.60 | 68.5 |
| `cm_res_xhpo_w0p35_l0p35_s1` | smallest resistor array | 3.53 x 6.45 | 25.3 |
| `cm_res_xhpo_w5p73_l50_s16_t4x8x12_dvss` | largest resistor array | 110.87 x 56.10 | 6261.6 |

## Characterisation

The benches run on the extracted cells at all 17 locked corners. The mirror
cells are extracted with wire resistance (`parasitics = "rc"`), the others
with capacitance only. Each mirror output is held at the reference's drain
voltage, so the error below is what the layout adds. The rows are stretch
rows of our own and gate nothing.

| Figure | tt 27 C | Worst corner |
|---|---|---|
| 1:1 nfet mirror, ratio error | 0.0006 % | 0.0007 % at ff -40 C |
| 1:6:25 mirror, out1 against 6 I(ref) | 0.038 % | 0.049 % at sf -40 C |
| 1:6:25 mirror, out2 against 25 I(ref) | 0.037 % | 0.050 % at sf -40 C |
| 1:1 nfet mirror, sigma/mean of I(out1)/I(ref), 30 samples | 1.16 % at tt -40 C | |
| 1:6:25 mirror, sigma/mean of I(out1)/I(ref), 30 samples | 6.6 % at tt -40 C | |
| 1:6:25 mirror, sigma/mean of I(out2)/I(ref), 30 samples | 6.2 % at tt -40 C | |
| MiM group top1 of the 2 x 1 pF array | 1060.9 fF | 1194.9 fF (ss -40 C, R and C high), 935.8 fF (ff 125 C, low) |
| Coupling top1 to top2 of that array | 30.5 fF | the same at every corner |
| 27 kOhm array | 26.99 kOhm | 31.01 kOhm (high), 22.87 kOhm (low) |
| 5 kOhm array | 5.00 kOhm | 5.74 kOhm (high), 4.22 kOhm (low) |

The kit's MiM model gives 999.9 fF for four 11.03 um units
(2.0 fF/um2 times the unit grown by 0.15 um). The extracted group reads 6.1 %
more, which is the wiring capacitance of its straps to the bottom plate.
The resistor arrays equal the hand value, sheet resistance times squares plus
two head resistances a segment, to 0.01 %. Note that ngspice does not apply
the temperature coefficient of the res_xhigh_po body, so the resistances move
only with the resistor corners.

The 1:6:25 mirror misses our own 2 % spread row. Its unit branch is four
fingers of 1 x 1 um at 2 uA, which the kit's mismatch model leaves at about
6 % for the ratio. The sizing of the OTA's bias mirror will set its area.
