# Sizing of the Miller OTA

This note is generated. `make sizing` runs `tclsh colmatch/sizing/miller_ota.tcl`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and a draft of this note in `build/sizing/sizing.md`. After a sign-off run, `make doc` runs it again with the run's figures and writes this note. Every figure below comes from the sizing made on commit 2a75409, unless it names another run. Change the design file and run `make sizing` rather than editing this note.

## Method

We follow the systematic design of the Miller OTA in "Systematic Design of Operational Amplifiers" (Design of Miller CMOS OTA, Design for GBW and phase margin), with the gm/ID tables in place of the square law. The designer chooses alpha = CLeff / Cc, beta = Cc / Cn1, gamma = fnd / GBW and a gm/ID and L for each device. Currents come in units of the bias core's mirror: the core current is UT ln 8 / R times the core's own ratio to it, with R at the corner's sheet and temperature.

The sizing evaluates the 17 corners of `signoff/miller_ota.limits.toml` under their own names, and checks that its corners are exactly those. Every corner carries the res_xhigh_po body's temperature coefficient (the model's tc1 and tc2 about 25 C), as every bench now applies it, and `ss_m40_rchigh` and `ff_125_rclow` also set R and C high and low.

Resistances come from the kit's res_xhigh_po model as `colmatch/sizing/resistor.tcl` reads it from the kit's files: the body in squares of its effective length and width, a head at each end of every segment, and the narrowing and current-crowding terms of the width. The body's voltage and substrate terms are left out. At tt 27 C the model is within 0.2 % of the simulated bias-core array and Rz (`tests/test_resistor.tcl`).

- Cc = CLeff / alpha at tt_27. CLeff is CL, half the gate capacitance of one input device (the two gates are in series through the tail in the follower), the drains on the output and wiring. The MiM bottom plate with its dummy ring counts in CLeff.
- The tail is the least number of units that gives 11 MHz at ss_m40_rchigh. Cc is then grown until that corner is back at 11 MHz, so the point's alpha ends a little below the choice.
- At the stability corners (tt_125, ss_125, ff_125, sf_125, fs_125, ff_125_rclow) Cn1 may reach Cc / beta. This bounds Cgs6 and sets the least fT6, and L6 is the longest tabulated length whose fT at M6's gm/ID still reaches it. gm6 gives fnd = gamma GBW with the real Cn1 in the two-pole response, and M6 runs at gm/ID 16 or more there, with its gds read at VDS 0.35 V.
- M7 then gets further units, at most eight, until the output's slew rate (I7 - I5) / CLeff reaches 5.1 V/us at ss_m40_rchigh, the aim under the slew rate's stretch row.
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
| M3, M4 | `mirror -device nfet_01v8_lvt -w 1.38 -l 2 -ratio {2 2}` | `cm_mirror_nfetlvt_w1p38_l2_r2x2_d1` | 5.52 um / 2 um a unit of the ratio |
| M6 | `fet -device nfet_01v8 -w 4.45 -l 0.25 -fingers 12` | `cm_fet_nfet_w4p45_l0p25_f12_d1` | 53.40 um / 0.25 um |
| core diode and output, M5, M7 | `mirror -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}` | `cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1` | 8.00 um / 2 um a unit of the ratio |
| Cc | `mimcap_array -unit 11.845 -rows 2 -columns 2 -groups 4` | `cm_mimcap_u11p845_2x2_g4` | 1151.0 fF nominal |
| Rz | `res_array -width 1.41 -length 0.975 -segments 2` | `cm_res_xhpo_w1p41_l0p975_s2` | 3.435 kOhm at tt_27 |
| R of the bias core | `res_array -width 1.41 -length 4.15 -segments 4` | `cm_res_xhpo_w1p41_l4p15_s4` | 25.536 kOhm at tt_27 |

The bias mirror is one array for the core's two pfets, M5 (9 units) and M7 (18 units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1. The pair's common source sits at 1.38 V at tt_27 (`tail_voltage`, vcm plus VSG of an input device), where the bias cell's benches hold M5's drain.

The design choices were alpha 2.00, beta 3.00 and gamma 2.20. Cc grown to the GBW aim leaves alpha at 1.82 (tt_27), and gamma is 2.41 at `ff_125_rclow`, the least of the stability corners. The devices are set as below.

| Device | Model | gm/ID at tt_27 | Length | Table VDS (V) |
| --- | --- | --- | --- | --- |
| Input pair | pfet_01v8 | 16 | 1 um | 0.9 |
| Load mirror | nfet_01v8_lvt | 14.5 | 2 um | 0.9 |
| Second stage | nfet_01v8 | 16 | 0.25 um (from fT6) | 0.35 |
| Bias mirror unit | pfet_01v8_lvt | set by the core | 2 um, fingers of 2 um |  |

## Choice of alpha

The first design point (commit cec0b97) aimed at 12 MHz at `ss_m40_rchigh` without the resistor's coefficient, with the bias cell's earlier R (4 x 4.375 um) and the core ratios of the 1 um mirror unit, and its own note put it at 10.35 MHz there with the coefficient. Evaluated here with the bias cell's present R and the family unit's ratios, the same devices reach 11.31 MHz at `ss_m40_rchigh` and 136.6 uA at `ff_125_rclow`. The shorter R raises every current by about 5 %, and the family unit's core ratio is higher cold and lower hot than the 1 um unit's, which narrows the spread of the current between the two corners. Together they bring the GBW aim within the supply aim without a larger alpha, so the sizing keeps alpha and spends the GBW above the aim on a larger Cc. The table gives the same design with other choices of alpha, each sized and evaluated at every corner, and the first point evaluated at every corner. GBW is at `ss_m40_rchigh`, the supply current at `ff_125_rclow`, and the phase margin and the noise at 100 kHz at the worst corner.

| alpha chosen | alpha | Cc (fF) | Tail, M7 units | GBW (MHz) | Supply (uA) | Phase margin (deg) | Noise at 100 kHz (nV/rtHz) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first point | 1.87 | 1118 | 9, 18 | 11.31 | 136.6 | 77.8 (ff_125_rclow) | 25.88 (sf_125) | 5.20 (ss_m40_rchigh) |
| 1.80 | 1.65 | 1281 | 10, 19 | 11.00 | 145.9 | 77.9 (ss_m40) | 24.82 (sf_125) | 5.21 (ss_m40_rchigh) |
| **2.00** (this point) | 1.82 | 1151 | 9, 18 | 11.01 | 136.6 | 76.4 (ss_m40) | 26.16 (sf_125) | 5.19 (ss_m40_rchigh) |
| 2.30 | 2.30 | 892 | 7, 17 | 11.00 | 122.7 | 72.4 (ff_125_rclow) | 29.67 (sf_125) | 5.68 (ss_m40_rchigh) |
| 3.00 | 2.66 | 762 | 6, 17 | 11.00 | 118.2 | 70.2 (ff_125_rclow) | 32.04 (sf_125) | 6.19 (ss_m40_rchigh) |

This point's alpha is 1.82 against the first point's 1.87. Its worst phase margin is 76.4 (ss_m40) against the first point's 77.8 (ff_125_rclow), with GBW at 11.01 MHz and the supply current at 136.6 uA. Choosing alpha 2.30 instead would save 13.9 uA at `ff_125_rclow` and cost 4.0 deg of phase margin, and the noise at 100 kHz would reach 29.67 (sf_125). A larger alpha needs fewer tail units and less current and raises the slew rate, but a smaller Cc lowers gm1 with it and the noise at 100 kHz rises toward the aim of 27.5 nV/rtHz. At the same currents a smaller Cc raises GBW at every corner while fnd and the mirror pole move little, so the phase margin falls with alpha.

## Predictions

Currents and operating point:

| Corner | Core a unit (uA) | Tail M5 (uA) | M6, M7 (uA) | Supply (uA) | gm/ID M1 | gm/ID M3 | gm/ID M6 | Offset (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 1.287 | 11.2 | 25.0 | 38.8 | 20.8 | 19.9 | 26.3 | 1.24 |
| tt_27 | 2.129 | 18.9 | 40.8 | 64.1 | 16.0 | 14.6 | 21.4 | 1.00 |
| tt_125 | 3.831 | 34.6 | 73.2 | 115.6 | 12.0 | 9.7 | 16.2 | 0.66 |
| ss_m40 | 1.233 | 10.6 | 23.9 | 36.9 | 20.9 | 20.1 | 26.3 | 1.19 |
| ss_27 | 2.075 | 18.2 | 39.6 | 62.1 | 16.0 | 14.7 | 21.3 | 0.95 |
| ss_125 | 3.756 | 33.6 | 71.3 | 112.6 | 12.0 | 9.7 | 16.2 | 0.60 |
| ff_m40 | 1.339 | 11.7 | 26.1 | 40.6 | 20.8 | 19.7 | 26.4 | 1.30 |
| ff_27 | 2.184 | 19.5 | 42.1 | 66.1 | 16.0 | 14.5 | 21.4 | 1.07 |
| ff_125 | 3.920 | 35.6 | 75.4 | 119.2 | 12.0 | 9.6 | 16.2 | 0.74 |
| sf_m40 | 1.230 | 10.4 | 23.7 | 36.7 | 20.9 | 20.2 | 26.4 | 1.19 |
| sf_27 | 2.073 | 18.1 | 39.5 | 61.8 | 16.1 | 14.8 | 21.4 | 0.94 |
| sf_125 | 3.756 | 33.4 | 71.1 | 112.2 | 12.1 | 9.8 | 16.2 | 0.58 |
| fs_m40 | 1.341 | 11.9 | 26.2 | 40.8 | 20.8 | 19.5 | 26.3 | 1.30 |
| fs_27 | 2.188 | 19.7 | 42.2 | 66.4 | 15.9 | 14.4 | 21.3 | 1.08 |
| fs_125 | 3.966 | 36.3 | 76.7 | 121.3 | 11.9 | 9.4 | 16.1 | 0.74 |
| ss_m40_rchigh | 1.070 | 9.2 | 20.8 | 32.2 | 21.1 | 20.7 | 26.5 | 1.25 |
| ff_125_rclow | 4.499 | 40.8 | 86.5 | 136.6 | 11.7 | 9.0 | 16.0 | 0.69 |

Gain, GBW and the loop:

| Corner | DC gain (dB) | A1, A2 | GBW (MHz) | fnd (MHz) | gamma | Mirror pole / GBW | Rz (kOhm) | Unity gain (MHz) | Phase margin (deg) | Slew rate (V/us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 71.8 | 99, 39 | 14.99 | 40.6 | 2.71 | 4.42 | 3.99 | 14.38 | 77.3 | 6.17 |
| tt_27 | 71.4 | 98, 38 | 19.51 | 53.9 | 2.76 | 4.23 | 3.43 | 19.01 | 79.8 | 9.79 |
| tt_125 | 68.5 | 79, 34 | 26.75 | 73.2 | 2.74 | 3.70 | 2.70 | 26.19 | 80.5 | 17.25 |
| ss_m40 | 72.0 | 100, 40 | 14.27 | 38.8 | 2.72 | 4.45 | 3.99 | 13.63 | 76.4 | 5.93 |
| ss_27 | 71.7 | 99, 39 | 18.86 | 52.2 | 2.77 | 4.27 | 3.43 | 18.30 | 79.2 | 9.53 |
| ss_125 | 68.9 | 80, 35 | 26.07 | 71.2 | 2.73 | 3.73 | 2.70 | 25.41 | 79.9 | 16.82 |
| ff_m40 | 71.6 | 99, 38 | 15.75 | 42.5 | 2.70 | 4.37 | 3.99 | 15.18 | 78.1 | 6.40 |
| ff_27 | 71.0 | 97, 37 | 20.10 | 55.5 | 2.76 | 4.21 | 3.43 | 19.67 | 80.5 | 10.06 |
| ff_125 | 68.1 | 77, 33 | 27.56 | 75.4 | 2.73 | 3.67 | 2.70 | 27.10 | 81.1 | 17.76 |
| sf_m40 | 71.7 | 100, 39 | 14.02 | 38.7 | 2.76 | 4.49 | 3.99 | 13.42 | 76.5 | 5.96 |
| sf_27 | 71.5 | 100, 37 | 18.74 | 52.2 | 2.79 | 4.29 | 3.43 | 18.19 | 79.3 | 9.55 |
| sf_125 | 68.8 | 82, 34 | 26.04 | 71.2 | 2.74 | 3.75 | 2.70 | 25.39 | 80.0 | 16.81 |
| fs_m40 | 71.9 | 99, 40 | 15.94 | 42.5 | 2.66 | 4.34 | 3.99 | 15.35 | 78.0 | 6.38 |
| fs_27 | 71.2 | 96, 38 | 20.23 | 55.6 | 2.75 | 4.18 | 3.43 | 19.79 | 80.4 | 10.05 |
| fs_125 | 68.2 | 76, 34 | 27.87 | 76.2 | 2.73 | 3.63 | 2.70 | 27.46 | 81.3 | 18.02 |
| ss_m40_rchigh | 71.7 | 96, 40 | 11.01 | 34.5 | 3.13 | 5.21 | 4.62 | 10.72 | 80.0 | 5.19 |
| ff_125_rclow | 67.7 | 75, 33 | 34.98 | 84.2 | 2.41 | 3.09 | 2.34 | 33.39 | 76.6 | 20.38 |

Input-referred noise (nV/rtHz), split into the input pair, the load mirror and the rest:

| Corner | 1 kHz pair | load | rest | total | 100 kHz pair | load | rest | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40 | 77.0 | 75.2 | 2.0 | 107.6 | 14.7 | 18.4 | 0.4 | 23.60 |
| tt_27 | 82.9 | 92.5 | 2.1 | 124.2 | 15.5 | 19.5 | 0.3 | 24.90 |
| tt_125 | 88.5 | 116.0 | 2.7 | 145.9 | 16.3 | 20.0 | 0.4 | 25.84 |
| ss_m40 | 77.3 | 75.1 | 2.0 | 107.7 | 15.0 | 18.9 | 0.4 | 24.09 |
| ss_27 | 83.2 | 92.8 | 2.1 | 124.7 | 15.7 | 19.9 | 0.3 | 25.29 |
| ss_125 | 88.7 | 116.1 | 2.7 | 146.1 | 16.5 | 20.2 | 0.4 | 26.08 |
| ff_m40 | 76.6 | 74.9 | 2.0 | 107.1 | 14.5 | 18.0 | 0.4 | 23.10 |
| ff_27 | 82.8 | 92.5 | 2.1 | 124.2 | 15.3 | 19.2 | 0.4 | 24.59 |
| ff_125 | 88.3 | 115.8 | 2.8 | 145.7 | 16.1 | 19.8 | 0.4 | 25.58 |
| sf_m40 | 77.7 | 75.1 | 2.0 | 108.1 | 15.0 | 19.1 | 0.4 | 24.31 |
| sf_27 | 83.6 | 92.4 | 2.1 | 124.6 | 15.7 | 19.9 | 0.3 | 25.39 |
| sf_125 | 89.0 | 115.3 | 2.6 | 145.7 | 16.5 | 20.3 | 0.4 | 26.16 |
| fs_m40 | 76.1 | 74.9 | 2.0 | 106.9 | 14.4 | 17.8 | 0.4 | 22.95 |
| fs_27 | 82.4 | 92.9 | 2.2 | 124.2 | 15.3 | 19.1 | 0.4 | 24.49 |
| fs_125 | 87.9 | 116.9 | 2.8 | 146.3 | 16.1 | 19.6 | 0.4 | 25.37 |
| ss_m40_rchigh | 78.7 | 75.2 | 2.1 | 108.9 | 15.6 | 20.2 | 0.4 | 25.54 |
| ff_125_rclow | 87.8 | 118.9 | 2.9 | 147.9 | 15.6 | 18.9 | 0.4 | 24.53 |

Capacitances (pF), Cc with its straps and Cgd6:

| Corner | Cc | Cn1 | CLeff | C3 |
| --- | --- | --- | --- | --- |
| tt_m40 | 1.234 | 0.119 | 2.243 | 0.266 |
| tt_27 | 1.234 | 0.119 | 2.241 | 0.266 |
| tt_125 | 1.234 | 0.121 | 2.240 | 0.268 |
| ss_m40 | 1.234 | 0.119 | 2.242 | 0.265 |
| ss_27 | 1.234 | 0.118 | 2.240 | 0.265 |
| ss_125 | 1.234 | 0.120 | 2.240 | 0.267 |
| ff_m40 | 1.235 | 0.121 | 2.244 | 0.267 |
| ff_27 | 1.235 | 0.120 | 2.241 | 0.266 |
| ff_125 | 1.235 | 0.122 | 2.241 | 0.269 |
| sf_m40 | 1.234 | 0.119 | 2.242 | 0.266 |
| sf_27 | 1.234 | 0.119 | 2.240 | 0.265 |
| sf_125 | 1.234 | 0.120 | 2.240 | 0.267 |
| fs_m40 | 1.234 | 0.120 | 2.244 | 0.267 |
| fs_27 | 1.234 | 0.119 | 2.241 | 0.266 |
| fs_125 | 1.234 | 0.121 | 2.241 | 0.269 |
| ss_m40_rchigh | 1.396 | 0.118 | 2.241 | 0.264 |
| ff_125_rclow | 1.083 | 0.122 | 2.242 | 0.270 |

At tt_27 the capacitances are built up as follows (fF).

| Node | Parts | Sum |
| --- | --- | --- |
| Node 1 (Cn1) | Cgs6 75.0, pair 16.6, load 6.8, Rz 0.9, wiring 20.0 | 119.3 |
| Output (CLeff) | CL 2000.0, input 119.6, drains 51.7, wiring 30.0, bottom 39.4 | 2240.7 |

## Area

The area is the sum of the primitives' bounding boxes, fitted to the cells in the note "Primitive cells", with the bias cell's primitives (its note, Open points) less its own mirror, times 1.5 for routing.

| Part | Area (um2) |
| --- | --- |
| Input pair | 394 |
| Load mirror | 290 |
| M6 | 93 |
| Bias mirror with M5 and M7 | 1702 |
| Cc | 2593 |
| Rz | 60 |
| Bias cell less its mirror | 2242 |
| Sum | 7376 |
| With routing | 11064 |

## Against the specification

Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the 17 corners.

| Row | Kind | Limit | Worst predicted | Corner | Verdict |
| --- | --- | --- | --- | --- | --- |
| dc_gain | binding | at least 65 dB | 67.75 | ff_125_rclow | met |
| gbw | binding | at least 10 MHz | 11.01 | ss_m40_rchigh | met |
| phase_margin | binding | at least 60 deg | 76.40 | ss_m40 | met |
| noise_100k | binding | at most 30 nV/rtHz | 26.16 | sf_125 | met |
| supply_current | binding | at most 150 uA | 136.59 | ff_125_rclow | met |
| area | binding | at most 40000 um2 | 11063.55 | layout | met |
| offset_systematic | binding | at least -2 and at most 2 mV | 1.30 | ff_m40 | met |
| noise_1k | stretch | at most 150 nV/rtHz | 147.86 | ff_125_rclow | met |
| offset_sigma | stretch | at most 2 mV | not predicted |  |  |
| psrr_10k | stretch | at least 60 dB | not predicted |  |  |
| slew_rate | stretch | at least 5 V/us | 5.19 | ss_m40_rchigh | met |
| settling | stretch | none | not predicted |  |  |

The sizing's own aims, each at the worst of its corners:

| Aim | Corner | Predicted | Bound | Verdict |
| --- | --- | --- | --- | --- |
| GBW (MHz) | ss_m40_rchigh | 11.01 | at least 11.0 | met |
| gamma | ff_125_rclow | 2.41 | at least 2.20 | met |
| gm/ID of M6 | ff_125_rclow | 16.00 | at least 16.0 | met |
| Supply current (uA) | ff_125_rclow | 136.6 | at most 140 | met |
| Mirror pole (MHz) | ff_125_rclow | 108.1 | at least 104.9 | met |
| Phase margin (deg) | ss_m40 | 76.4 | at least 65.0 | met |
| Noise at 100 kHz (nV/rtHz) | sf_125 | 26.16 | at most 27.5 | met |
| Slew rate (V/us) | ss_m40_rchigh | 5.19 | at least 5.1 | met |

## Against the benches

The sizing's predictions beside the figures of the benches in the sign-off run on commit 6640690, on the netlist named in the last column, at tt_27 and the two corners with R and C set. The row's worst value over all 17 corners follows in the second table.

| Row | Corner | Predicted | Simulated | Simulated less predicted | Netlist |
| --- | --- | --- | --- | --- | --- |
| dc_gain | tt_27 | 71.36 | 71.48 | +0.12 | schematic |
| dc_gain | ss_m40_rchigh | 71.72 | 71.48 | -0.25 | schematic |
| dc_gain | ff_125_rclow | 67.75 | 69.85 | +2.10 | schematic |
| gbw | tt_27 | 19.51 | 20.03 | +0.51 | schematic |
| gbw | ss_m40_rchigh | 11.01 | 11.28 | +0.28 | schematic |
| gbw | ff_125_rclow | 34.98 | 35.57 | +0.59 | schematic |
| phase_margin | tt_27 | 79.85 | 78.63 | -1.22 | schematic |
| phase_margin | ss_m40_rchigh | 80.04 | 78.59 | -1.45 | schematic |
| phase_margin | ff_125_rclow | 76.57 | 75.57 | -1.00 | schematic |
| noise_100k | tt_27 | 24.90 | 24.71 | -0.19 | schematic |
| noise_100k | ss_m40_rchigh | 25.54 | 25.23 | -0.31 | schematic |
| noise_100k | ff_125_rclow | 24.53 | 24.65 | +0.12 | schematic |
| noise_1k | tt_27 | 124.24 | 124.28 | +0.04 | schematic |
| noise_1k | ss_m40_rchigh | 108.87 | 108.53 | -0.35 | schematic |
| noise_1k | ff_125_rclow | 147.86 | 147.79 | -0.06 | schematic |
| supply_current | tt_27 | 64.07 | 63.84 | -0.23 | schematic |
| supply_current | ss_m40_rchigh | 32.16 | 32.01 | -0.15 | schematic |
| supply_current | ff_125_rclow | 136.59 | 136.37 | -0.22 | schematic |
| offset_systematic | tt_27 | 1.00 | 0.96 | -0.04 | schematic |
| offset_systematic | ss_m40_rchigh | 1.25 | 1.21 | -0.05 | schematic |
| offset_systematic | ff_125_rclow | 0.69 | 0.58 | -0.10 | schematic |
| slew_rate | tt_27 | 9.79 | 11.14 | +1.34 | schematic |
| slew_rate | ss_m40_rchigh | 5.19 | 5.37 | +0.18 | schematic |
| slew_rate | ff_125_rclow | 20.38 | 22.44 | +2.06 | schematic |

| Row | Worst simulated | Corner | Corners |
| --- | --- | --- | --- |
| dc_gain | 69.85 | ff_125_rclow | 17 |
| gbw | 11.28 | ss_m40_rchigh | 17 |
| phase_margin | 74.68 | ss_m40 | 17 |
| noise_100k | 26.29 | sf_125 | 17 |
| noise_1k | 148.09 | ss_125 | 17 |
| supply_current | 136.37 | ff_125_rclow | 17 |
| offset_systematic | 1.30 | ff_m40 | 17 |
| slew_rate | 5.37 | ss_m40_rchigh | 17 |

## Stretch rows

The slew rate is least at `ss_m40_rchigh`, where the output's (I7 - I5) / CLeff limits it before I5 / Cc, and the noise at 1 kHz is largest at `ff_125_rclow`, where the load mirror's flicker noise leads. Each change below is sized (or, for M7, evaluated) at every corner with the rest of the design as it is. The table of alpha above gives the effect of one tail unit less.

| Change | Slew rate (V/us) | Noise at 1 kHz (nV/rtHz) | Supply (uA) | Noise at 100 kHz (nV/rtHz) | Phase margin (deg) | DC gain (dB) | Mirror pole / GBW |
| --- | --- | --- | --- | --- | --- | --- | --- |
| This point | 5.19 (ss_m40_rchigh) | 147.9 (ff_125_rclow) | 136.6 | 26.16 (sf_125) | 76.4 (ss_m40) | 67.7 (ff_125_rclow) | 3.09 (ff_125_rclow) |
| One more M7 unit (19) | 5.70 (ss_m40_rchigh) | 147.8 (ff_125_rclow) | 141.4 | 26.16 (sf_125) | 77.6 (ss_m40) | 67.7 (ff_125_rclow) | 3.09 (ff_125_rclow) |
| Load at gm/ID 15.5 | 5.19 (ss_m40_rchigh) | 138.8 (ff_125_rclow) | 136.6 | 26.43 (sf_125) | 75.6 (ss_m40) | 67.8 (ff_125_rclow) | 2.84 (ff_125_rclow) |
| Load at L 4 um | 5.19 (ss_m40_rchigh) | 107.1 (ss_125) | 136.6 | 25.37 (ss_m40_rchigh) | 67.0 (ff_125_rclow) | 69.7 (ff_125_rclow) | 0.82 (ff_125_rclow) |

- The slew rate of 5.19 V/us at `ss_m40_rchigh` meets its stretch row. One more M7 unit (19) gives 5.70 V/us and puts the supply current at 141.4 uA past its aim.
- The noise at 1 kHz of 147.9 nV/rtHz at `ff_125_rclow` meets its stretch row. The load at gm/ID 15.5 gives 138.8 nV/rtHz and puts the mirror pole at 2.835 GBW past its aim. The load at L 4 um gives 107.1 nV/rtHz and puts the mirror pole at 0.819 GBW past its aim.

## Limits of the prediction

- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its 4.45 um fingers to its own operating point and prints how far the load's 1.38 um fingers and the bias unit's 2 um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off.
- The core and branch ratios come from one run of the bias cell (see Bias currents), made before this point moved: its R is the bias cell's, but its load held M7 to 18 units of the first point. Each 1 % of core current moves the supply current at `ff_125_rclow` by 1.37 uA.
- The drain junctions (n 0.32 fF/um, p 0.22 fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at tt_27: Cn1 by 13 %, C3 by 6 %, CLeff by 2 %.
- M7's drain at 1.45 V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope.
- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted. A second simulation of the first point, a flat deck of kit devices with the bias core as an ideal current, gave 28.0 nV/rtHz at 100 kHz at sf_125, where this model gives 25.88, so the noise aim keeps room below the row.
- L6 comes out at 0.25 um, the length whose fT at gm/ID 16 meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C.
