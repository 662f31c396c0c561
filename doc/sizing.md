# Sizing of the Miller OTA

This note is generated. `make sizing` runs `tclsh colmatch/sizing/miller_ota.tcl`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and writes this note. Every figure below comes from that run, made on commit fdb269d, unless it names another. Change the design file and run `make sizing` rather than editing this note.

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

The core's ratio to UT ln 8 / R and the ratio of its e1 branch to its diode branch come from the runs of the bias cell listed below the table, and are held in `bias_ratios` of the design file. R is the bias cell's `-width 1.41 -length 4.15 -segments 4`, read from its design file.

| Corner | R (kOhm) | UT ln 8 / R (uA) | Core ratio | Run | Core current (uA) | Branch ratio | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 29.96 | 1.394 | 0.923 | ptat | 1.287 | 0.972 | ptat |
| tt_27 | 25.54 | 2.106 | 1.011 | ptat | 2.129 | 0.999 | ptat |
| tt_125 | 20.04 | 3.560 | 1.076 | ptat | 3.831 | 1.023 | ptat |
| ss_m40 | 29.96 | 1.394 | 0.884 | ptat | 1.233 | 0.959 | ptat |
| ss_27 | 25.54 | 2.106 | 0.985 | ptat | 2.075 | 0.991 | ptat |
| ss_125 | 20.04 | 3.560 | 1.055 | ptat | 3.756 | 1.014 | ptat |
| ff_m40 | 29.96 | 1.394 | 0.960 | ptat | 1.339 | 0.983 | ptat |
| ff_27 | 25.54 | 2.106 | 1.037 | ptat | 2.184 | 1.009 | ptat |
| ff_125 | 20.04 | 3.560 | 1.101 | ptat | 3.920 | 1.038 | ptat |
| sf_m40 | 29.96 | 1.394 | 0.882 | ptat | 1.230 | 0.960 | ptat |
| sf_27 | 25.54 | 2.106 | 0.984 | ptat | 2.073 | 0.991 | ptat |
| sf_125 | 20.04 | 3.560 | 1.055 | ptat | 3.756 | 1.014 | ptat |
| fs_m40 | 29.96 | 1.394 | 0.962 | ptat | 1.341 | 0.982 | ptat |
| fs_27 | 25.54 | 2.106 | 1.039 | ptat | 2.188 | 1.010 | ptat |
| fs_125 | 20.04 | 3.560 | 1.114 | ptat | 3.966 | 1.050 | ptat |
| ss_m40_rchigh | 34.73 | 1.203 | 0.889 | ptat | 1.070 | 0.959 | ptat |
| ff_125_rclow | 17.37 | 4.108 | 1.095 | ptat | 4.499 | 1.034 | ptat |

- `ptat`: `signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec -j 3` at commit e2c52bf, extracted, 2 um family unit, with the coefficient.

## Design point

| Device | Options | Cell | Size |
| --- | --- | --- | --- |
| M1, M2 | `pair -device pfet_01v8 -w 4.635 -l 1 -fingers 6` | `cm_pair_pfet_w4p635_l1_f6x2_d1` | 55.62 um / 1 um a half |
| M3, M4 | `mirror -device nfet_01v8_lvt -w 1.01 -l 2 -ratio {2 2}` | `cm_mirror_nfetlvt_w1p01_l2_r2x2_d1` | 4.04 um / 2 um a unit of the ratio |
| M6 | `fet -device nfet_01v8 -w 4.2 -l 0.25 -fingers 12` | `cm_fet_nfet_w4p2_l0p25_f12_d1` | 50.40 um / 0.25 um |
| core diode and output, M5, M7 | `mirror -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 17}` | `cm_mirror_pfetlvt_w2_l2_r1x1x9x17_d1` | 8.00 um / 2 um a unit of the ratio |
| Cc | `mimcap_array -unit 11.85 -rows 2 -columns 2 -groups 4` | `cm_mimcap_u11p85_2x2_g4` | 1152.0 fF nominal |
| Rz | `res_array -width 1.41 -length 1.045 -segments 2` | `cm_res_xhpo_w1p41_l1p045_s2` | 3.640 kOhm at tt_27 |
| R of the bias core | `res_array -width 1.41 -length 4.15 -segments 4` | `cm_res_xhpo_w1p41_l4p15_s4` | 25.536 kOhm at tt_27 |

The bias mirror is one array for the core's two pfets, M5 (9 units) and M7 (17 units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1. The pair's common source sits at 1.38 V at tt_27 (`tail_voltage`, vcm plus VSG of an input device), where the bias cell's benches hold M5's drain.

The design choices were alpha 2.00, beta 3.00 and gamma 2.20. Cc grown to the GBW aim leaves alpha at 1.81 (tt_27), and gamma is 2.29 at `ff_125_rclow`, the least of the stability corners. The devices are set as below.

| Device | Model | gm/ID at tt_27 | Length | Table VDS (V) |
| --- | --- | --- | --- | --- |
| Input pair | pfet_01v8 | 16 | 1 um | 0.9 |
| Load mirror | nfet_01v8_lvt | 13 | 2 um | 0.9 |
| Second stage | nfet_01v8 | 16 | 0.25 um (from fT6) | 0.35 |
| Bias mirror unit | pfet_01v8_lvt | set by the core | 2 um, fingers of 2 um |  |

## Choice of alpha

The first design point (commit cec0b97) aimed at 12 MHz at `ss_m40_rchigh` without the resistor's coefficient. With the coefficient it reaches 11.31 MHz there. Raising the tail current until that corner reaches 11 MHz would raise the supply current at `ff_125_rclow` with it, so the sizing keeps the current and lowers Cc instead. The table gives the same design with other choices of alpha, each sized and evaluated at every corner, and the first point evaluated at every corner. GBW is at `ss_m40_rchigh`, the supply current at `ff_125_rclow`, and the phase margin and the noise at 100 kHz at the worst corner.

| alpha chosen | alpha | Cc (fF) | Tail, M7 units | GBW (MHz) | Supply (uA) | Phase margin (deg) | Noise at 100 kHz (nV/rtHz) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first point | 1.87 | 1118 | 9, 18 | 11.31 | 136.6 | 77.8 (ff_125_rclow) | 25.88 (sf_125) | 5.20 (ss_m40_rchigh) |
| 1.80 | 1.64 | 1282 | 10, 17 | 11.00 | 136.3 | 78.7 (ss_m40) | 24.50 (sf_125) | 4.19 (ss_m40_rchigh) |
| **2.00** (this point) | 1.81 | 1152 | 9, 17 | 11.00 | 131.8 | 77.2 (ss_m40) | 25.83 (sf_125) | 4.68 (ss_m40_rchigh) |
| 2.30 | 2.30 | 892 | 7, 17 | 11.00 | 122.7 | 73.2 (ff_125_rclow) | 29.29 (sf_125) | 5.68 (ss_m40_rchigh) |
| 3.00 | 2.66 | 762 | 6, 17 | 11.00 | 118.2 | 70.9 (ff_125_rclow) | 31.64 (sf_125) | 6.19 (ss_m40_rchigh) |

This point's alpha of 1.81 against the first point's 1.87 costs 0.5 deg of phase margin at the worst corner (77.8 (ff_125_rclow) against 77.2 (ss_m40)) and brings GBW to 11 MHz with the supply current at 131.8 uA. A larger alpha needs fewer tail units and less current and raises the slew rate, but a smaller Cc lowers gm1 with it and the noise at 100 kHz rises past the aim of 27.5 nV/rtHz. At the same currents a smaller Cc raises GBW at every corner while fnd and the mirror pole move little, so the phase margin falls with alpha.

## Predictions

Currents and operating point:

| Corner | Core a unit (uA) | Tail M5 (uA) | M6, M7 (uA) | Supply (uA) | gm/ID M1 | gm/ID M3 | gm/ID M6 | Offset (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 1.287 | 11.2 | 23.6 | 37.4 | 20.8 | 18.3 | 26.3 | 1.00 |
| tt_27 | 2.129 | 18.9 | 38.6 | 61.8 | 16.0 | 13.1 | 21.4 | 0.73 |
| tt_125 | 3.831 | 34.6 | 69.1 | 111.6 | 12.0 | 8.4 | 16.2 | 0.23 |
| ss_m40 | 1.233 | 10.6 | 22.5 | 35.6 | 20.9 | 18.5 | 26.3 | 0.95 |
| ss_27 | 2.075 | 18.2 | 37.4 | 59.9 | 16.0 | 13.1 | 21.3 | 0.68 |
| ss_125 | 3.756 | 33.6 | 67.4 | 108.7 | 12.0 | 8.4 | 16.2 | 0.18 |
| ff_m40 | 1.339 | 11.7 | 24.7 | 39.2 | 20.8 | 18.1 | 26.4 | 1.05 |
| ff_27 | 2.184 | 19.5 | 39.7 | 63.7 | 16.0 | 13.0 | 21.4 | 0.79 |
| ff_125 | 3.920 | 35.6 | 71.3 | 115.0 | 12.0 | 8.3 | 16.2 | 0.30 |
| sf_m40 | 1.230 | 10.4 | 22.4 | 35.3 | 20.9 | 18.7 | 26.4 | 0.95 |
| sf_27 | 2.073 | 18.1 | 37.3 | 59.6 | 16.1 | 13.3 | 21.4 | 0.67 |
| sf_125 | 3.756 | 33.4 | 67.1 | 108.2 | 12.1 | 8.5 | 16.2 | 0.18 |
| fs_m40 | 1.341 | 11.9 | 24.7 | 39.4 | 20.8 | 17.9 | 26.3 | 1.05 |
| fs_27 | 2.188 | 19.7 | 39.9 | 64.1 | 15.9 | 12.8 | 21.3 | 0.79 |
| fs_125 | 3.966 | 36.3 | 72.5 | 117.1 | 11.9 | 8.1 | 16.1 | 0.28 |
| ss_m40_rchigh | 1.070 | 9.2 | 19.6 | 31.0 | 21.1 | 19.2 | 26.5 | 1.01 |
| ff_125_rclow | 4.499 | 40.8 | 81.7 | 131.8 | 11.7 | 7.7 | 16.0 | 0.20 |

Gain, GBW and the loop:

| Corner | DC gain (dB) | A1, A2 | GBW (MHz) | fnd (MHz) | gamma | Mirror pole / GBW | Rz (kOhm) | Unity gain (MHz) | Phase margin (deg) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 72.5 | 108, 39 | 14.98 | 38.7 | 2.58 | 5.30 | 4.23 | 14.43 | 78.2 | 5.56 |
| tt_27 | 71.9 | 104, 38 | 19.51 | 51.3 | 2.63 | 4.92 | 3.64 | 19.10 | 80.8 | 8.79 |
| tt_125 | 68.3 | 76, 34 | 26.74 | 69.6 | 2.60 | 4.16 | 2.87 | 26.34 | 81.4 | 15.45 |
| ss_m40 | 72.7 | 108, 40 | 14.26 | 36.9 | 2.59 | 5.34 | 4.23 | 13.67 | 77.2 | 5.35 |
| ss_27 | 72.2 | 105, 39 | 18.85 | 49.7 | 2.64 | 4.97 | 3.64 | 18.38 | 80.1 | 8.56 |
| ss_125 | 68.8 | 79, 35 | 26.05 | 67.7 | 2.60 | 4.20 | 2.87 | 25.55 | 80.8 | 15.07 |
| ff_m40 | 72.2 | 108, 38 | 15.75 | 40.5 | 2.57 | 5.24 | 4.23 | 15.24 | 79.1 | 5.76 |
| ff_27 | 71.5 | 103, 37 | 20.10 | 52.9 | 2.63 | 4.89 | 3.64 | 19.78 | 81.4 | 9.03 |
| ff_125 | 67.8 | 74, 33 | 27.54 | 71.7 | 2.60 | 4.12 | 2.87 | 27.29 | 82.0 | 15.91 |
| sf_m40 | 72.4 | 108, 39 | 14.02 | 36.9 | 2.63 | 5.40 | 4.23 | 13.45 | 77.4 | 5.37 |
| sf_27 | 72.0 | 107, 37 | 18.73 | 49.7 | 2.65 | 5.01 | 3.64 | 18.27 | 80.2 | 8.58 |
| sf_125 | 68.5 | 79, 34 | 26.02 | 67.8 | 2.60 | 4.22 | 2.87 | 25.52 | 80.8 | 15.07 |
| fs_m40 | 72.6 | 107, 40 | 15.94 | 40.4 | 2.54 | 5.19 | 4.23 | 15.42 | 78.9 | 5.73 |
| fs_27 | 71.8 | 102, 38 | 20.22 | 52.9 | 2.61 | 4.86 | 3.64 | 19.90 | 81.4 | 9.02 |
| fs_125 | 68.0 | 74, 34 | 27.86 | 72.5 | 2.60 | 4.07 | 2.87 | 27.65 | 82.2 | 16.14 |
| ss_m40_rchigh | 72.4 | 104, 40 | 11.00 | 32.8 | 2.98 | 6.28 | 4.90 | 10.75 | 80.9 | 4.68 |
| ff_125_rclow | 67.3 | 71, 33 | 34.96 | 80.2 | 2.29 | 3.44 | 2.48 | 33.58 | 77.4 | 18.26 |

Input-referred noise (nV/rtHz), split into the input pair, the load mirror and the rest:

| Corner | 1 kHz pair | load | rest | total | 100 kHz pair | load | rest | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 77.0 | 86.6 | 1.9 | 115.9 | 14.7 | 18.3 | 0.4 | 23.50 |
| tt_27 | 82.9 | 107.3 | 2.0 | 135.6 | 15.5 | 19.1 | 0.3 | 24.59 |
| tt_125 | 88.4 | 135.2 | 2.9 | 161.6 | 16.3 | 19.6 | 0.4 | 25.52 |
| ss_m40 | 77.3 | 86.4 | 1.9 | 115.9 | 15.0 | 18.7 | 0.4 | 23.97 |
| ss_27 | 83.2 | 107.6 | 2.0 | 136.0 | 15.7 | 19.4 | 0.3 | 24.96 |
| ss_125 | 88.6 | 135.4 | 2.8 | 161.8 | 16.5 | 19.8 | 0.4 | 25.72 |
| ff_m40 | 76.6 | 86.3 | 1.9 | 115.4 | 14.5 | 17.8 | 0.3 | 22.98 |
| ff_27 | 82.8 | 107.4 | 2.1 | 135.6 | 15.3 | 18.8 | 0.3 | 24.29 |
| ff_125 | 88.2 | 135.1 | 3.0 | 161.4 | 16.1 | 19.5 | 0.5 | 25.30 |
| sf_m40 | 77.7 | 86.5 | 1.9 | 116.3 | 15.0 | 18.9 | 0.4 | 24.19 |
| sf_27 | 83.5 | 107.1 | 2.0 | 135.9 | 15.7 | 19.5 | 0.3 | 25.07 |
| sf_125 | 88.9 | 134.4 | 2.8 | 161.2 | 16.5 | 19.9 | 0.4 | 25.83 |
| fs_m40 | 76.1 | 86.4 | 2.0 | 115.2 | 14.4 | 17.7 | 0.3 | 22.82 |
| fs_27 | 82.4 | 107.8 | 2.1 | 135.7 | 15.3 | 18.7 | 0.3 | 24.18 |
| fs_125 | 87.9 | 136.4 | 3.0 | 162.3 | 16.1 | 19.2 | 0.5 | 25.07 |
| ss_m40_rchigh | 78.7 | 86.5 | 2.0 | 116.9 | 15.6 | 20.0 | 0.4 | 25.42 |
| ff_125_rclow | 87.8 | 138.8 | 3.1 | 164.2 | 15.6 | 18.6 | 0.5 | 24.33 |

Capacitances (pF), Cc with its straps and Cgd6:

| Corner | Cc | Cn1 | CLeff | C3 |
| --- | --- | --- | --- | --- |
| tt_m40 | 1.234 | 0.114 | 2.240 | 0.204 |
| tt_27 | 1.234 | 0.113 | 2.238 | 0.204 |
| tt_125 | 1.235 | 0.115 | 2.238 | 0.207 |
| ss_m40 | 1.234 | 0.113 | 2.240 | 0.204 |
| ss_27 | 1.234 | 0.112 | 2.238 | 0.204 |
| ss_125 | 1.234 | 0.114 | 2.237 | 0.206 |
| ff_m40 | 1.235 | 0.114 | 2.241 | 0.205 |
| ff_27 | 1.235 | 0.114 | 2.238 | 0.205 |
| ff_125 | 1.235 | 0.116 | 2.238 | 0.207 |
| sf_m40 | 1.234 | 0.113 | 2.239 | 0.204 |
| sf_27 | 1.234 | 0.113 | 2.237 | 0.204 |
| sf_125 | 1.235 | 0.114 | 2.237 | 0.206 |
| fs_m40 | 1.234 | 0.114 | 2.241 | 0.205 |
| fs_27 | 1.234 | 0.113 | 2.238 | 0.205 |
| fs_125 | 1.235 | 0.115 | 2.238 | 0.207 |
| ss_m40_rchigh | 1.396 | 0.112 | 2.238 | 0.203 |
| ff_125_rclow | 1.083 | 0.116 | 2.240 | 0.208 |

At tt_27 the capacitances are built up as follows (fF).

| Node | Parts | Sum |
| --- | --- | --- |
| Node 1 (Cn1) | Cgs6 70.8, pair 16.6, load 5.0, Rz 0.9, wiring 20.0 | 113.4 |
| Output (CLeff) | CL 2000.0, input 119.6, drains 48.8, wiring 30.0, bottom 39.4 | 2237.9 |

## Area

The area is the sum of the primitives' bounding boxes, fitted to the cells in the note "Primitive cells", with the bias cell's primitives (its note, Open points) less its own mirror, times 1.5 for routing.

| Part | Area (um2) |
| --- | --- |
| Input pair | 394 |
| Load mirror | 270 |
| M6 | 91 |
| Bias mirror with M5 and M7 | 1647 |
| Cc | 2595 |
| Rz | 61 |
| Bias cell less its mirror | 2242 |
| Sum | 7301 |
| With routing | 10951 |

## Against the specification

Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the 17 corners.

| Row | Kind | Limit | Worst predicted | Corner | Verdict |
| --- | --- | --- | --- | --- | --- |
| dc_gain | binding | at least 65 dB | 67.28 | ff_125_rclow | met |
| gbw | binding | at least 10 MHz | 11.00 | ss_m40_rchigh | met |
| phase_margin | binding | at least 60 deg | 77.25 | ss_m40 | met |
| noise_100k | binding | at most 30 nV/rtHz | 25.83 | sf_125 | met |
| supply_current | binding | at most 150 uA | 131.78 | ff_125_rclow | met |
| area | binding | at most 40000 um2 | 10951.00 | layout | met |
| offset_systematic | binding | at least -2 and at most 2 mV | 1.05 | ff_m40 | met |
| noise_1k | stretch | at most 150 nV/rtHz | 164.24 | ff_125_rclow | missed |
| offset_sigma | stretch | at most 2 mV | not predicted |  |  |
| psrr_10k | stretch | at least 60 dB | not predicted |  |  |
| slew_rate | stretch | at least 5 V/us | 4.68 | ss_m40_rchigh | missed |
| settling | stretch | none | not predicted |  |  |

The sizing's own aims, each at the worst of its corners:

| Aim | Corner | Predicted | Bound | Verdict |
| --- | --- | --- | --- | --- |
| GBW (MHz) | ss_m40_rchigh | 11.00 | at least 11.0 | met |
| gamma | ff_125_rclow | 2.29 | at least 2.20 | met |
| gm/ID of M6 | ff_125_rclow | 16.00 | at least 16.0 | met |
| Supply current (uA) | ff_125_rclow | 131.8 | at most 140 | met |
| Mirror pole (MHz) | ff_125_rclow | 120.4 | at least 104.9 | met |
| Phase margin (deg) | ss_m40 | 77.2 | at least 65.0 | met |
| Noise at 100 kHz (nV/rtHz) | sf_125 | 25.83 | at most 27.5 | met |

## Stretch rows

The slew rate is least at `ss_m40_rchigh`, where the output's (I7 - I5) / CLeff limits it before I5 / Cc, and the noise at 1 kHz is largest at `ff_125_rclow`, where the load mirror's flicker noise leads. Each change below is sized (or, for M7, evaluated) at every corner with the rest of the design as it is. The table of alpha above gives the effect of one tail unit less.

| Change | Slew rate (V/us) | Noise at 1 kHz (nV/rtHz) | Supply (uA) | Noise at 100 kHz (nV/rtHz) | Phase margin (deg) | DC gain (dB) | Mirror pole / GBW |
| --- | --- | --- | --- | --- | --- | --- | --- |
| This point | 4.68 (ss_m40_rchigh) | 164.2 (ff_125_rclow) | 131.8 | 25.83 (sf_125) | 77.2 (ss_m40) | 67.3 (ff_125_rclow) | 3.44 (ff_125_rclow) |
| One more M7 unit (18) | 5.19 (ss_m40_rchigh) | 164.2 (ff_125_rclow) | 136.6 | 25.83 (sf_125) | 78.6 (ss_m40) | 67.3 (ff_125_rclow) | 3.44 (ff_125_rclow) |
| Load at gm/ID 14 | 4.68 (ss_m40_rchigh) | 152.9 (ff_125_rclow) | 131.8 | 26.05 (sf_125) | 76.6 (ss_m40) | 67.7 (ff_125_rclow) | 3.21 (ff_125_rclow) |
| Load at L 4 um | 4.68 (ss_m40_rchigh) | 112.5 (ff_125_rclow) | 131.8 | 25.15 (ss_m40_rchigh) | 67.8 (ff_125_rclow) | 69.3 (ff_125_rclow) | 0.94 (ff_125_rclow) |

- The slew rate of 4.68 V/us at `ss_m40_rchigh` misses its stretch row. One more M7 unit (18) gives 5.19 V/us and keeps every aim.
- The noise at 1 kHz of 164.2 nV/rtHz at `ff_125_rclow` misses its stretch row. The load at gm/ID 14 gives 152.9 nV/rtHz and keeps every aim. The load at L 4 um gives 112.5 nV/rtHz and puts the mirror pole at 0.941 GBW past its aim. Neither meets it inside the aims, so 164.2 nV/rtHz is the best figure that keeps them.

## Limits of the prediction

The sizing predicts these misses:

- noise_1k (stretch): 164.24 nV/rtHz at ff_125_rclow
- slew_rate (stretch): 4.68 V/us at ss_m40_rchigh

- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its 4.2 um fingers to its own operating point and prints how far the load's 1.01 um fingers and the bias unit's 2 um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off.
- The core and branch ratios come from runs of the bias cell with the 1 um mirror unit, and the branch ratios from a run without the resistor's coefficient (see Bias currents). The 2 um unit's range in the bias cell's note is narrower at both ends, so the currents above err low at -40 C and high at 125 C. Each 1 % of core current moves the supply current at `ff_125_rclow` by 1.32 uA.
- The drain junctions (n 0.32 fF/um, p 0.22 fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at tt_27: Cn1 by 13 %, C3 by 7 %, CLeff by 2 %.
- M7's drain at 1.45 V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope.
- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted. A second simulation of the first point, a flat deck of kit devices with the bias core as an ideal current, gave 28.0 nV/rtHz at 100 kHz at sf_125, where this model gives 25.88, so the noise aim keeps room below the row.
- L6 comes out at 0.25 um, the length whose fT at gm/ID 16 meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C.
