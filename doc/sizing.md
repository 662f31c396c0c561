# Sizing of the Miller OTA

This note is generated. `make sizing` runs `tclsh colmatch/sizing/miller_ota.tcl`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and writes this note. Every figure below comes from that run, made on commit e1deb0b, unless it names another. Change the design file and run `make sizing` rather than editing this note.

## Method

We follow the systematic design of the Miller OTA in "Systematic Design of Operational Amplifiers" (Design of Miller CMOS OTA, Design for GBW and phase margin), with the gm/ID tables in place of the square law. The designer chooses alpha = CLeff / Cc, beta = Cc / Cn1, gamma = fnd / GBW and a gm/ID and L for each device. Currents come in units of the bias core's mirror: the core current is UT ln 8 / R times the core's own ratio to it, with R at the corner's sheet and temperature.

The sizing evaluates the 17 corners of `signoff/miller_ota.limits.toml` under their own names, and checks that its corners are exactly those. Every corner carries the res_xhigh_po body's temperature coefficient (the model's tc1 and tc2 about 25 C), as every bench now applies it, and `ss_m40_rchigh` and `ff_125_rclow` also set R and C high and low.

Resistances come from the kit's res_xhigh_po model as `colmatch/sizing/resistor.tcl` reads it from the kit's files: the body in squares of its effective length and width, a head at each end of every segment, and the narrowing and current-crowding terms of the width. The body's voltage and substrate terms are left out. At tt 27 C the model is within 0.2 % of the simulated bias-core array and Rz (`tests/test_resistor.tcl`).

- Cc = CLeff / alpha at tt_27. CLeff is CL, half the gate capacitance of one input device (the two gates are in series through the tail in the follower), the drains on the output and wiring. The MiM bottom plate with its dummy ring counts in CLeff.
- The tail is the least number of units that gives 11 MHz at ss_m40_rchigh. Cc is then grown until that corner is back at 11 MHz, so the point's alpha ends a little below the choice.
- At the stability corners (tt_125, ss_125, ff_125, sf_125, fs_125, ff_125_rclow) Cn1 may reach Cc / beta. This bounds Cgs6 and sets the least fT6, and L6 is the longest tabulated length whose fT at M6's gm/ID still reaches it. gm6 gives fnd = gamma GBW with the real Cn1 in the two-pole response, and M6 runs at gm/ID 16 or more there, with its gds read at VDS 0.35 V.
- Rz is near 3 / gm6 at tt_27, and the load mirror's pole gm3 / (2 pi C3) must stay at 3 GBW or more.
- Each device is then evaluated at every corner with its fixed width, at its own current density and drain voltage (blended between the tabulated 0.35 V and 0.9 V), and the follower's loop gain is solved with the Rz zero, the Rz pole and the mirror's pole and zero.

## Bias currents

The core's ratio to UT ln 8 / R and the ratio of its e1 branch to its diode branch come from the runs of the bias cell listed below the table, and are held in `bias_ratios` of the design file. R is the bias cell's `-width 1.41 -length 4.375 -segments 4`, read from its design file.

| Corner | R (kOhm) | UT ln 8 / R (uA) | Core ratio | Run | Core current (uA) | Branch ratio | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 31.52 | 1.325 | 0.907 | res_tc | 1.202 | 0.946 | ptat |
| tt_27 | 26.86 | 2.002 | 1.028 | res_tc | 2.059 | 1.008 | ptat |
| tt_125 | 21.08 | 3.385 | 1.119 | res_tc | 3.788 | 1.071 | ptat |
| ss_m40 | 31.52 | 1.325 | 0.847 | res_tc | 1.123 | 0.918 | ptat |
| ss_27 | 26.86 | 2.002 | 0.988 | res_tc | 1.978 | 0.987 | ptat |
| ss_125 | 21.08 | 3.385 | 1.086 | res_tc | 3.676 | 1.049 | ptat |
| ff_m40 | 31.52 | 1.325 | 0.963 | res_tc | 1.276 | 0.972 | ptat |
| ff_27 | 26.86 | 2.002 | 1.068 | res_tc | 2.139 | 1.030 | ptat |
| ff_125 | 21.08 | 3.385 | 1.164 | res_tc | 3.940 | 1.109 | ptat |
| sf_m40 | 31.52 | 1.325 | 0.843 | res_tc | 1.117 | 0.917 | ptat |
| sf_27 | 26.86 | 2.002 | 0.987 | res_tc | 1.976 | 0.987 | ptat |
| sf_125 | 21.08 | 3.385 | 1.085 | res_tc | 3.673 | 1.047 | ptat |
| fs_m40 | 31.52 | 1.325 | 0.967 | res_tc | 1.282 | 0.972 | ptat |
| fs_27 | 26.86 | 2.002 | 1.074 | res_tc | 2.151 | 1.035 | ptat |
| fs_125 | 21.08 | 3.385 | 1.192 | res_tc | 4.035 | 1.144 | ptat |
| ss_m40_rchigh | 36.53 | 1.144 | 0.853 | res_tc | 0.975 | 0.918 | ptat |
| ff_125_rclow | 18.26 | 3.906 | 1.154 | res_tc | 4.508 | 1.099 | ptat |

- `res_tc`: `tclsh benches/study/res_tc.tcl` at commit 794743a, schematic, 1 um unit, with the coefficient.
- `ptat`: `signoff sim signoff/miller_ota.toml startup ptat -j 2` at commit 794743a, extracted, 1 um unit, without the coefficient.

## Design point

| Device | Options | Cell | Size |
| --- | --- | --- | --- |
| M1, M2 | `pair -device pfet_01v8 -w 4.48 -l 1 -fingers 6` | `cm_pair_pfet_w4p48_l1_f6x2_d1` | 53.76 um / 1 um a half |
| M3, M4 | `mirror -device nfet_01v8_lvt -w 1.955 -l 2 -ratio {1 1}` | `cm_mirror_nfetlvt_w1p955_l2_r1x1_d1` | 7.82 um / 2 um a unit of the ratio |
| M6 | `fet -device nfet_01v8 -w 4.455 -l 0.25 -fingers 12` | `cm_fet_nfet_w4p455_l0p25_f12_d1` | 53.46 um / 0.25 um |
| core diode and output, M5, M7 | `mirror -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}` | `cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1` | 8.00 um / 2 um a unit of the ratio |
| Cc | `mimcap_array -unit 11.31 -rows 2 -columns 2 -groups 4` | `cm_mimcap_u11p31_2x2_g4` | 1050.7 fF nominal |
| Rz | `res_array -width 1.41 -length 1.01 -segments 2` | `cm_res_xhpo_w1p41_l1p01_s2` | 3.537 kOhm at tt_27 |
| R of the bias core | `res_array -width 1.41 -length 4.375 -segments 4` | `cm_res_xhpo_w1p41_l4p375_s4` | 26.859 kOhm at tt_27 |

The bias mirror is one array for the core's two pfets, M5 (9 units) and M7 (18 units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1. The pair's common source sits at 1.38 V at tt_27 (`tail_voltage`, vcm plus VSG of an input device), where the bias cell's benches hold M5's drain.

The design choices were alpha 2.00, beta 3.00 and gamma 2.20. Cc grown to the GBW aim leaves alpha at 1.98 (tt_27), and gamma is 2.21 at `ff_125_rclow`, the least of the stability corners. The devices are set as below.

| Device | Model | gm/ID at tt_27 | Length | Table VDS (V) |
| --- | --- | --- | --- | --- |
| Input pair | pfet_01v8 | 16 | 1 um | 0.9 |
| Load mirror | nfet_01v8_lvt | 13 | 2 um | 0.9 |
| Second stage | nfet_01v8 | 16 | 0.25 um (from fT6) | 0.35 |
| Bias mirror unit | pfet_01v8_lvt | set by the core | 2 um, fingers of 2 um |  |

The bias cell's design file has the mirror unit `-device pfet_01v8_lvt -w 1 -l 1`, not the family unit `-device pfet_01v8_lvt -w 2 -l 2` of this design point.

## Choice of alpha

The first design point (commit cec0b97) aimed at 12 MHz at `ss_m40_rchigh` without the resistor's coefficient. With the coefficient it reaches 10.36 MHz there. Raising the tail current until that corner reaches 11 MHz would raise the supply current at `ff_125_rclow` with it, so the sizing keeps the current and lowers Cc instead. The table gives the same design with other choices of alpha, each sized and evaluated at every corner, and the first point evaluated at every corner. GBW is at `ss_m40_rchigh`, the supply current at `ff_125_rclow`, and the phase margin and the noise at 100 kHz at the worst corner.

| alpha chosen | alpha | Cc (fF) | Tail, M7 units | GBW (MHz) | Supply (uA) | Phase margin (deg) | Noise at 100 kHz (nV/rtHz) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first point | 1.86 | 1118 | 9, 18 | 10.36 | 137.1 | 76.5 (ss_m40) | 26.41 (ss_m40_rchigh) | 4.77 (ss_m40_rchigh) |
| 1.80 | 1.80 | 1169 | 10, 18 | 11.01 | 141.7 | 75.7 (ss_m40) | 25.13 (ss_m40_rchigh) | 4.33 (ss_m40_rchigh) |
| **2.00** (this point) | 1.98 | 1051 | 9, 18 | 11.01 | 137.1 | 74.4 (ss_m40) | 26.49 (ss_m40_rchigh) | 4.78 (ss_m40_rchigh) |
| 2.30 | 2.21 | 932 | 8, 18 | 11.00 | 132.6 | 73.1 (ss_m40) | 28.10 (ss_m40_rchigh) | 5.23 (ss_m40_rchigh) |
| 2.60 | 2.52 | 813 | 7, 19 | 11.00 | 132.9 | 71.6 (ff_125_rclow) | 30.04 (ss_m40_rchigh) | 6.16 (ss_m40_rchigh) |
| 3.00 | 2.92 | 694 | 6, 19 | 11.00 | 128.3 | 69.4 (ff_125_rclow) | 32.45 (ss_m40_rchigh) | 6.55 (ss_m40_rchigh) |

This point's alpha of 1.98 against the first point's 1.86 costs 2.1 deg of phase margin at the worst corner (76.5 (ss_m40) against 74.4 (ss_m40)) and brings GBW to 11 MHz with the supply current at 137.1 uA. A larger alpha needs fewer tail units and less current and raises the slew rate, but a smaller Cc lowers gm1 with it and the noise at 100 kHz rises past the aim of 27.5 nV/rtHz. At the same currents a smaller Cc raises GBW at every corner while fnd and the mirror pole move little, so the phase margin falls with alpha.

## Predictions

Currents and operating point:

| Corner | Core a unit (uA) | Tail M5 (uA) | M6, M7 (uA) | Supply (uA) | gm/ID M1 | gm/ID M3 | gm/ID M6 | Offset (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 1.202 | 10.4 | 23.4 | 36.3 | 20.9 | 18.5 | 26.5 | 1.00 |
| tt_27 | 2.059 | 18.3 | 39.5 | 62.0 | 16.0 | 13.1 | 21.4 | 0.71 |
| tt_125 | 3.788 | 34.2 | 72.4 | 114.5 | 11.9 | 8.3 | 16.2 | 0.19 |
| ss_m40 | 1.123 | 9.6 | 21.8 | 33.7 | 21.0 | 18.8 | 26.5 | 0.97 |
| ss_27 | 1.978 | 17.4 | 37.8 | 59.3 | 16.0 | 13.2 | 21.4 | 0.67 |
| ss_125 | 3.676 | 32.9 | 69.8 | 110.4 | 12.0 | 8.4 | 16.2 | 0.14 |
| ff_m40 | 1.276 | 11.2 | 24.9 | 38.8 | 20.8 | 18.2 | 26.5 | 1.04 |
| ff_27 | 2.139 | 19.1 | 41.2 | 64.8 | 16.0 | 12.9 | 21.4 | 0.77 |
| ff_125 | 3.940 | 35.8 | 75.8 | 120.1 | 11.9 | 8.1 | 16.2 | 0.24 |
| sf_m40 | 1.117 | 9.4 | 21.6 | 33.3 | 21.0 | 19.0 | 26.6 | 0.96 |
| sf_27 | 1.976 | 17.2 | 37.7 | 59.0 | 16.1 | 13.4 | 21.5 | 0.66 |
| sf_125 | 3.673 | 32.7 | 69.5 | 109.8 | 12.0 | 8.5 | 16.3 | 0.14 |
| fs_m40 | 1.282 | 11.4 | 25.1 | 39.1 | 20.8 | 18.0 | 26.4 | 1.04 |
| fs_27 | 2.151 | 19.4 | 41.5 | 65.4 | 15.9 | 12.7 | 21.3 | 0.77 |
| fs_125 | 4.035 | 37.0 | 78.1 | 123.8 | 11.8 | 7.9 | 16.1 | 0.21 |
| ss_m40_rchigh | 0.975 | 8.4 | 19.0 | 29.4 | 21.1 | 19.5 | 26.7 | 1.02 |
| ff_125_rclow | 4.508 | 40.9 | 86.7 | 137.1 | 11.6 | 7.6 | 16.0 | 0.14 |

Gain, GBW and the loop:

| Corner | DC gain (dB) | A1, A2 | GBW (MHz) | fnd (MHz) | gamma | Mirror pole / GBW | Rz (kOhm) | Unity gain (MHz) | Phase margin (deg) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 72.4 | 107, 39 | 15.36 | 38.2 | 2.48 | 5.04 | 4.11 | 14.60 | 75.6 | 5.81 |
| tt_27 | 71.9 | 104, 38 | 20.65 | 52.2 | 2.53 | 4.64 | 3.54 | 19.96 | 78.5 | 9.51 |
| tt_125 | 68.2 | 76, 34 | 28.81 | 72.3 | 2.51 | 3.90 | 2.78 | 28.04 | 79.4 | 17.11 |
| ss_m40 | 72.6 | 106, 40 | 14.25 | 35.6 | 2.50 | 5.12 | 4.11 | 13.48 | 74.4 | 5.45 |
| ss_27 | 72.2 | 105, 39 | 19.72 | 49.9 | 2.53 | 4.70 | 3.54 | 18.96 | 77.7 | 9.14 |
| ss_125 | 68.7 | 78, 35 | 27.86 | 69.7 | 2.50 | 3.94 | 2.78 | 26.96 | 78.6 | 16.52 |
| ff_m40 | 72.2 | 107, 38 | 16.46 | 40.7 | 2.47 | 4.95 | 4.11 | 15.73 | 76.7 | 6.14 |
| ff_27 | 71.5 | 103, 37 | 21.51 | 54.4 | 2.53 | 4.60 | 3.54 | 20.91 | 79.3 | 9.89 |
| ff_125 | 67.7 | 73, 33 | 30.07 | 75.5 | 2.51 | 3.83 | 2.78 | 29.48 | 80.3 | 17.91 |
| sf_m40 | 72.3 | 107, 38 | 14.01 | 35.5 | 2.53 | 5.16 | 4.11 | 13.26 | 74.5 | 5.46 |
| sf_27 | 72.0 | 107, 37 | 19.59 | 49.9 | 2.55 | 4.74 | 3.54 | 18.84 | 77.8 | 9.15 |
| sf_125 | 68.5 | 79, 34 | 27.79 | 69.7 | 2.51 | 3.97 | 2.78 | 26.91 | 78.7 | 16.50 |
| fs_m40 | 72.5 | 107, 40 | 16.68 | 40.7 | 2.44 | 4.91 | 4.11 | 15.93 | 76.6 | 6.13 |
| fs_27 | 71.8 | 102, 38 | 21.71 | 54.6 | 2.51 | 4.56 | 3.54 | 21.11 | 79.4 | 9.92 |
| fs_125 | 67.9 | 73, 34 | 30.71 | 77.2 | 2.51 | 3.77 | 2.78 | 30.22 | 80.7 | 18.40 |
| ss_m40_rchigh | 72.2 | 103, 40 | 11.01 | 31.7 | 2.88 | 6.02 | 4.76 | 10.61 | 78.1 | 4.78 |
| ff_125_rclow | 67.1 | 69, 33 | 38.06 | 84.1 | 2.21 | 3.21 | 2.41 | 36.13 | 75.5 | 20.49 |

Input-referred noise (nV/rtHz), split into the input pair, the load mirror and the rest:

| Corner | 1 kHz pair | load | rest | total | 100 kHz pair | load | rest | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 78.6 | 88.0 | 1.9 | 118.0 | 15.1 | 18.9 | 0.3 | 24.23 |
| tt_27 | 84.3 | 109.1 | 2.0 | 137.9 | 15.7 | 19.4 | 0.3 | 25.01 |
| tt_125 | 89.9 | 138.1 | 2.8 | 164.8 | 16.5 | 19.8 | 0.4 | 25.78 |
| ss_m40 | 79.2 | 87.9 | 1.9 | 118.3 | 15.5 | 19.6 | 0.4 | 24.99 |
| ss_27 | 84.7 | 109.3 | 2.0 | 138.3 | 16.0 | 19.9 | 0.3 | 25.52 |
| ss_125 | 90.1 | 137.9 | 2.7 | 164.7 | 16.7 | 20.0 | 0.4 | 26.06 |
| ff_m40 | 78.0 | 87.7 | 1.9 | 117.4 | 14.8 | 18.3 | 0.3 | 23.50 |
| ff_27 | 84.1 | 109.3 | 2.0 | 137.9 | 15.5 | 19.1 | 0.3 | 24.59 |
| ff_125 | 89.6 | 138.3 | 2.9 | 164.8 | 16.3 | 19.5 | 0.4 | 25.43 |
| sf_m40 | 79.6 | 87.7 | 1.9 | 118.5 | 15.6 | 19.8 | 0.4 | 25.20 |
| sf_27 | 85.1 | 108.8 | 1.9 | 138.1 | 16.0 | 20.0 | 0.3 | 25.63 |
| sf_125 | 90.4 | 136.9 | 2.7 | 164.1 | 16.7 | 20.1 | 0.4 | 26.18 |
| fs_m40 | 77.5 | 87.8 | 1.9 | 117.2 | 14.7 | 18.1 | 0.3 | 23.32 |
| fs_27 | 83.7 | 109.8 | 2.0 | 138.1 | 15.5 | 18.9 | 0.3 | 24.45 |
| fs_125 | 89.2 | 140.0 | 2.9 | 166.0 | 16.2 | 19.2 | 0.4 | 25.11 |
| ss_m40_rchigh | 80.6 | 88.0 | 2.0 | 119.3 | 16.2 | 21.0 | 0.4 | 26.49 |
| ff_125_rclow | 89.2 | 142.1 | 3.1 | 167.8 | 15.8 | 18.7 | 0.5 | 24.51 |

Capacitances (pF), Cc with its straps and Cgd6:

| Corner | Cc | Cn1 | CLeff | C3 |
| --- | --- | --- | --- | --- |
| tt_m40 | 1.128 | 0.117 | 2.236 | 0.198 |
| tt_27 | 1.128 | 0.117 | 2.234 | 0.198 |
| tt_125 | 1.128 | 0.118 | 2.234 | 0.200 |
| ss_m40 | 1.127 | 0.116 | 2.235 | 0.197 |
| ss_27 | 1.127 | 0.116 | 2.233 | 0.197 |
| ss_125 | 1.127 | 0.117 | 2.233 | 0.200 |
| ff_m40 | 1.128 | 0.118 | 2.236 | 0.199 |
| ff_27 | 1.128 | 0.118 | 2.234 | 0.199 |
| ff_125 | 1.128 | 0.119 | 2.234 | 0.201 |
| sf_m40 | 1.128 | 0.117 | 2.234 | 0.197 |
| sf_27 | 1.128 | 0.117 | 2.233 | 0.197 |
| sf_125 | 1.128 | 0.118 | 2.233 | 0.200 |
| fs_m40 | 1.128 | 0.117 | 2.237 | 0.198 |
| fs_27 | 1.128 | 0.117 | 2.235 | 0.198 |
| fs_125 | 1.128 | 0.119 | 2.235 | 0.201 |
| ss_m40_rchigh | 1.276 | 0.115 | 2.233 | 0.196 |
| ff_125_rclow | 0.989 | 0.120 | 2.236 | 0.202 |

At tt_27 the capacitances are built up as follows (fF).

| Node | Parts | Sum |
| --- | --- | --- |
| Node 1 (Cn1) | Cgs6 74.9, pair 16.1, load 4.9, Rz 0.9, wiring 20.0 | 116.8 |
| Output (CLeff) | CL 2000.0, input 115.6, drains 51.7, wiring 30.0, bottom 36.4 | 2233.8 |

## Area

The area is the sum of the primitives' bounding boxes, fitted to the cells in the note "Primitive cells", with the bias cell's primitives (its note, Open points) less its own mirror, times 1.5 for routing.

| Part | Area (um2) |
| --- | --- |
| Input pair | 387 |
| Load mirror | 211 |
| M6 | 93 |
| Bias mirror with M5 and M7 | 1702 |
| Cc | 2380 |
| Rz | 60 |
| Bias cell less its mirror | 2242 |
| Sum | 7077 |
| With routing | 10615 |

## Against the specification

Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the 17 corners.

| Row | Kind | Limit | Worst predicted | Corner | Verdict |
| --- | --- | --- | --- | --- | --- |
| dc_gain | binding | at least 65 dB | 67.12 | ff_125_rclow | met |
| gbw | binding | at least 10 MHz | 11.01 | ss_m40_rchigh | met |
| phase_margin | binding | at least 60 deg | 74.41 | ss_m40 | met |
| noise_100k | binding | at most 30 nV/rtHz | 26.49 | ss_m40_rchigh | met |
| supply_current | binding | at most 150 uA | 137.14 | ff_125_rclow | met |
| area | binding | at most 40000 um2 | 10615.36 | layout | met |
| offset_systematic | binding | at least -2 and at most 2 mV | 1.04 | ff_m40 | met |
| noise_1k | stretch | at most 150 nV/rtHz | 167.82 | ff_125_rclow | missed |
| offset_sigma | stretch | at most 2 mV | not predicted |  |  |
| psrr_10k | stretch | at least 60 dB | not predicted |  |  |
| slew_rate | stretch | at least 5 V/us | 4.78 | ss_m40_rchigh | missed |
| settling | stretch | none | not predicted |  |  |

The sizing's own aims, each at the worst of its corners:

| Aim | Corner | Predicted | Bound | Verdict |
| --- | --- | --- | --- | --- |
| GBW (MHz) | ss_m40_rchigh | 11.01 | at least 11.0 | met |
| gamma | ff_125_rclow | 2.21 | at least 2.20 | met |
| gm/ID of M6 | ff_125_rclow | 16.00 | at least 16.0 | met |
| Supply current (uA) | ff_125_rclow | 137.1 | at most 140 | met |
| Mirror pole (MHz) | ff_125_rclow | 122.1 | at least 114.2 | met |
| Phase margin (deg) | ss_m40 | 74.4 | at least 65.0 | met |
| Noise at 100 kHz (nV/rtHz) | ss_m40_rchigh | 26.49 | at most 27.5 | met |

## Stretch rows

The slew rate is least at `ss_m40_rchigh`, where the output's (I7 - I5) / CLeff limits it before I5 / Cc, and the noise at 1 kHz is largest at `ff_125_rclow`, where the load mirror's flicker noise leads. Each change below is sized (or, for M7, evaluated) at every corner with the rest of the design as it is. The table of alpha above gives the effect of one tail unit less.

| Change | Slew rate (V/us) | Noise at 1 kHz (nV/rtHz) | Supply (uA) | Noise at 100 kHz (nV/rtHz) | Phase margin (deg) | DC gain (dB) | Mirror pole / GBW |
| --- | --- | --- | --- | --- | --- | --- | --- |
| This point | 4.78 (ss_m40_rchigh) | 167.8 (ff_125_rclow) | 137.1 | 26.49 (ss_m40_rchigh) | 74.4 (ss_m40) | 67.1 (ff_125_rclow) | 3.21 (ff_125_rclow) |
| One more M7 unit (19) | 5.24 (ss_m40_rchigh) | 167.8 (ff_125_rclow) | 142.0 | 26.49 (ss_m40_rchigh) | 75.7 (ss_m40) | 67.1 (ff_125_rclow) | 3.21 (ff_125_rclow) |
| Load at gm/ID 14 | 4.78 (ss_m40_rchigh) | 156.4 (ff_125_rclow) | 137.1 | 26.59 (ss_m40_rchigh) | 73.8 (ss_m40) | 67.5 (ff_125_rclow) | 3.00 (ff_125_rclow) |
| Load at L 4 um | 5.24 (ss_m40_rchigh) | 114.6 (ff_125_rclow) | 142.0 | 26.22 (ss_m40_rchigh) | 66.1 (ss_m40) | 69.2 (ff_125_rclow) | 0.88 (ff_125_rclow) |

- The slew rate of 4.78 V/us at `ss_m40_rchigh` misses its stretch row. One more M7 unit (19) gives 5.24 V/us and puts the supply current at 142.0 uA past its aim. One tail unit less (alpha 2.30 chosen) gives 5.23 V/us and puts the noise at 100 kHz at 28.10 nV/rtHz past its aim. Neither meets it inside the aims, so 4.78 V/us is the best figure that keeps them.
- The noise at 1 kHz of 167.8 nV/rtHz at `ff_125_rclow` misses its stretch row. The load at gm/ID 14 gives 156.4 nV/rtHz and puts the mirror pole at 2.998 GBW past its aim. The load at L 4 um gives 114.6 nV/rtHz and puts the supply current at 142.0 uA and the mirror pole at 0.878 GBW past their aims. Neither meets it inside the aims, so 167.8 nV/rtHz is the best figure that keeps them.

## Limits of the prediction

The sizing predicts these misses:

- noise_1k (stretch): 167.82 nV/rtHz at ff_125_rclow
- slew_rate (stretch): 4.78 V/us at ss_m40_rchigh

- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its 4.455 um fingers to its own operating point and prints how far the load's 1.955 um fingers and the bias unit's 2 um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off.
- The core and branch ratios come from runs of the bias cell with the 1 um mirror unit, and the branch ratios from a run without the resistor's coefficient (see Bias currents). The 2 um unit's range in the bias cell's note is narrower at both ends, so the currents above err low at -40 C and high at 125 C. Each 1 % of core current moves the supply current at `ff_125_rclow` by 1.37 uA.
- The drain junctions (n 0.32 fF/um, p 0.22 fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at tt_27: Cn1 by 12 %, C3 by 7 %, CLeff by 2 %.
- M7's drain at 1.45 V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope.
- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted. A second simulation of the first point, a flat deck of kit devices with the bias core as an ideal current, gave 28.0 nV/rtHz at 100 kHz at sf_125, where this model gives 26.05, so the noise aim keeps room below the row.
- L6 comes out at 0.25 um, the length whose fT at gm/ID 16 meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C.
