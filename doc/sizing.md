# Sizing of the Miller OTA

This note is generated. `make sizing` runs `tclsh colmatch/sizing/miller_ota.tcl`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and writes this note. Every figure below comes from that run, made on commit cec0b97. Change the design file and run `make sizing` rather than editing this note.

## Method

We follow the systematic design of the Miller OTA in "Systematic Design of Operational Amplifiers" (Design of Miller CMOS OTA, Design for GBW and phase margin), with the gm/ID tables in place of the square law. The designer chooses alpha = CLeff / Cc, beta = Cc / Cn1, gamma = fnd / GBW and a gm/ID and L for each device. Currents come in units of the bias core's mirror: the core current is UT ln 8 / R times the core's own ratio to it, with R at the corner's sheet and temperature.

Resistances come from the kit's res_xhigh_po model as `colmatch/sizing/resistor.tcl` reads it from the kit's files: the body in squares of its effective length and width, a head at each end of every segment, and the narrowing and current-crowding terms of the width. The body's voltage and substrate terms are left out. At tt 27 C the model is within 0.2 % of the simulated bias-core array and Rz (`tests/test_resistor.tcl`).

- Cc = CLeff / alpha at tt 27 C. CLeff is CL, half the gate capacitance of one input device (the two gates are in series through the tail in the follower), the drains on the output and wiring. The MiM bottom plate with its dummy ring counts in CLeff.
- The tail is the least number of units that gives 12 MHz at ss -40 C, R and C high, as simulated. Cc is then grown until that corner is back at 12 MHz.
- At the stability corners (ff 125 C, R and C low, as simulated; ff 125 C, R and C low, R with its coefficient) Cn1 may reach Cc / beta. This bounds Cgs6 and sets the least fT6, and L6 is the longest tabulated length whose fT at M6's gm/ID still reaches it. gm6 gives fnd = gamma GBW with the real Cn1 in the two-pole response, and M6 runs at gm/ID 16 there, with its gds read at VDS 0.35 V.
- Rz is near 3 / gm6 at tt 27 C, and the load mirror's pole gm3 / (2 pi C3) must stay at 3 GBW or more.
- Each device is then evaluated at every corner with its fixed width, at its own current density and drain voltage (blended between the tabulated 0.35 V and 0.9 V), and the follower's loop gain is solved with the Rz zero, the Rz pole and the mirror's pole and zero.

## Design point

| Device | Options | Cell | Size |
| --- | --- | --- | --- |
| M1, M2 | `pair -device pfet_01v8 -w 4.475 -l 1 -fingers 6` | `cm_pair_pfet_w4p475_l1_f6x2_d1` | 53.70 um / 1 um a half |
| M3, M4 | `mirror -device nfet_01v8_lvt -w 1.59 -l 2 -ratio {1 1}` | `cm_mirror_nfetlvt_w1p59_l2_r1x1_d1` | 6.36 um / 2 um a unit of the ratio |
| M6 | `fet -device nfet_01v8 -w 4.455 -l 0.25 -fingers 12` | `cm_fet_nfet_w4p455_l0p25_f12_d1` | 53.46 um / 0.25 um |
| core diode and output, M5, M7 | `mirror -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}` | `cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1` | 8.00 um / 2 um a unit of the ratio |
| Cc | `mimcap_array -unit 11.67 -rows 2 -columns 2 -groups 4` | `cm_mimcap_u11p67_2x2_g4` | 1117.7 fF nominal |
| Rz | `res_array -width 1.41 -length 1.01 -segments 2` | `cm_res_xhpo_w1p41_l1p01_s2` | 3.554 kOhm at tt 27 C as simulated, 3.537 kOhm with its coefficient |
| R of the bias core | `res_array -width 1.41 -length 4.375 -segments 4` | `cm_res_xhpo_w1p41_l4p375_s4` | 26.989 kOhm at tt 27 C as simulated, 26.859 kOhm with its coefficient |

The bias mirror is one array for the core's two pfets, M5 (9 units) and M7 (18 units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1. The design choices were alpha 2.00, beta 3.00 and gamma 2.20, with the devices below.

| Device | Model | gm/ID | Length | Table VDS (V) |
| --- | --- | --- | --- | --- |
| Input pair | pfet_01v8 | 16 | 1 um | 0.9 |
| Load mirror | nfet_01v8_lvt | 12 | 2 um | 0.9 |
| Second stage | nfet_01v8 | 16 | 0.25 um (from fT6) | 0.35 |
| Bias mirror unit | pfet_01v8_lvt | set by the core | 2 um, fingers of 2 um |  |

The bias cell's design file still has the mirror unit `-device pfet_01v8_lvt -w 1 -l 1`; the family unit of this design point is `-device pfet_01v8_lvt -w 2 -l 2`, and the bias cell must take it over.

## Predictions

The passive corners appear twice: as the benches simulate them, where ngspice drops the res_xhigh_po body's temperature coefficient, and with the coefficient as the note "Temperature coefficient of res_xhigh_po in the bias cell" gives it.

| Figure | tt 27 C | ss -40 C, R and C high, as simulated | ss -40 C, R and C high, R with its coefficient | ff 125 C, R and C low, as simulated | ff 125 C, R and C low, R with its coefficient |
| --- | --- | --- | --- | --- | --- |
| Core current a unit (uA) | 2.057 | 1.139 | 0.974 | 3.656 | 4.508 |
| Tail M5 (uA) | 18.2 | 9.8 | 8.4 | 33.3 | 40.9 |
| Second stage M6, M7 (uA) | 39.5 | 22.1 | 19.0 | 70.4 | 86.7 |
| Supply current (uA) | 61.9 | 34.1 | 29.3 | 111.5 | 137.1 |
| gm/ID of M1, M3, M6 | 16.0, 12.1, 21.4 | 21.0, 17.6, 26.4 | 21.1, 18.4, 26.7 | 12.1, 7.6, 16.3 | 11.6, 6.8, 16.0 |
| DC gain (dB) | 72.2 | 73.1 | 72.7 | 67.5 | 66.4 |
| First and second stage gain | 108, 38 | 112, 40 | 108, 40 | 72, 33 | 64, 33 |
| GBW (MHz) | 19.40 | 12.01 | 10.35 | 30.36 | 35.77 |
| fnd (MHz) | 52.4 | 36.6 | 31.8 | 70.2 | 84.6 |
| gamma | 2.70 | 3.05 | 3.08 | 2.31 | 2.37 |
| Mirror pole over GBW | 5.39 | 6.85 | 7.17 | 3.91 | 3.62 |
| Rz (kOhm) | 3.54 | 4.07 | 4.76 | 2.99 | 2.41 |
| Unity-gain frequency (MHz) | 18.97 | 11.65 | 10.06 | 29.49 | 34.49 |
| Phase margin (deg) | 80.6 | 79.4 | 80.0 | 78.8 | 77.8 |
| Noise at 1 kHz: pair, load, rest (nV/rtHz) | 84.4, 120.5, 1.9 | 79.1, 96.6, 1.8 | 80.6, 96.6, 1.9 | 89.9, 151.3, 3.0 | 89.1, 157.6, 3.3 |
| Noise at 1 kHz, total (nV/rtHz) | 147.1 | 124.9 | 125.9 | 176.0 | 181.1 |
| Noise at 100 kHz: pair, load, rest (nV/rtHz) | 15.8, 19.2, 0.3 | 15.4, 19.3, 0.4 | 16.2, 20.9, 0.4 | 16.6, 19.9, 0.5 | 15.8, 18.7, 0.5 |
| Noise at 100 kHz, total (nV/rtHz) | 24.8 | 24.8 | 26.4 | 25.9 | 24.5 |
| Systematic offset (mV) | 0.54 | 0.81 | 0.87 | -0.05 | -0.29 |
| Slew rate (V/us) | 9.5 | 5.5 | 4.8 | 16.6 | 20.5 |
| Cc with straps and Cgd6 (pF) | 1.199 | 1.356 | 1.356 | 1.052 | 1.052 |
| Cn1 (pF) | 0.116 | 0.115 | 0.115 | 0.118 | 0.119 |
| CLeff (pF) | 2.236 | 2.237 | 2.235 | 2.235 | 2.238 |
| C3 (pF) | 0.167 | 0.166 | 0.165 | 0.170 | 0.171 |

At tt_27 the capacitances are built up as follows (fF).

| Node | Parts | Sum |
| --- | --- | --- |
| Node 1 (Cn1) | Cgs6 74.9, pair 16.0, load 4.0, Rz 0.9, wiring 20.0 | 115.9 |
| Output (CLeff) | CL 2000.0, input 115.5, drains 51.7, wiring 30.0, bottom 38.4 | 2235.6 |

## Area

The area is the sum of the primitives' bounding boxes, fitted to the cells in the note "Primitive cells", with the bias cell's primitives (its note, Open points) less its own mirror, times 1.5 for routing.

| Part | Area (um2) |
| --- | --- |
| Input pair | 387 |
| Load mirror | 198 |
| M6 | 93 |
| Bias mirror with M5 and M7 | 1702 |
| Cc | 2522 |
| Rz | 60 |
| Bias cell less its mirror | 2242 |
| Sum | 7206 |
| With routing | 10810 |

## Against the specification

Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the corners above. The benches judge all 17 corners; these are the corners the sizing is set at.

| Row | Kind | Limit | Worst predicted | Corner | Verdict |
| --- | --- | --- | --- | --- | --- |
| dc_gain | binding | at least 65 dB | 66.42 | ff_125_rclow_tc | met |
| gbw | binding | at least 10 MHz | 10.35 | ss_m40_rchigh_tc | met |
| phase_margin | binding | at least 60 deg | 77.82 | ff_125_rclow_tc | met |
| noise_100k | binding | at most 30 nV/rtHz | 26.42 | ss_m40_rchigh_tc | met |
| supply_current | binding | at most 150 uA | 137.14 | ff_125_rclow_tc | met |
| area | binding | at most 40000 um2 | 10809.66 | layout | met |
| offset_systematic | binding | at least -2 and at most 2 mV | 0.87 | ss_m40_rchigh_tc | met |
| noise_1k | stretch | at most 150 nV/rtHz | 181.13 | ff_125_rclow_tc | missed |
| offset_sigma | stretch | at most 2 mV | not predicted |  |  |
| psrr_10k | stretch | at least 60 dB | not predicted |  |  |
| slew_rate | stretch | at least 5 V/us | 4.77 | ss_m40_rchigh_tc | missed |
| settling | stretch | none | not predicted |  |  |

The sizing's own aims:

| Aim | Corner | Predicted | Bound | Verdict |
| --- | --- | --- | --- | --- |
| GBW (MHz) | ss_m40_rchigh | 12.01 | at least 12.0 | met |
| gamma | ff_125_rclow | 2.31 | at least 2.20 | met |
| gm/ID of M6 | ff_125_rclow | 16.32 | at least 16.0 | met |
| gamma | ff_125_rclow_tc | 2.37 | at least 2.20 | met |
| gm/ID of M6 | ff_125_rclow_tc | 16.00 | at least 16.0 | met |
| Supply current (uA) | ff_125_rclow_tc | 137.1 | at most 140 | met |
| Mirror pole (MHz) | tt_27 | 104.6 | at least 58.2 | met |
| Mirror pole (MHz) | ss_m40_rchigh | 82.3 | at least 36.0 | met |
| Mirror pole (MHz) | ss_m40_rchigh_tc | 74.1 | at least 31.0 | met |
| Mirror pole (MHz) | ff_125_rclow | 118.6 | at least 91.1 | met |
| Mirror pole (MHz) | ff_125_rclow_tc | 129.3 | at least 107.3 | met |

## Limits of the prediction

The sizing predicts these misses:

- noise_1k (stretch): 181.13 nV/rtHz at ff_125_rclow_tc
- slew_rate (stretch): 4.77 V/us at ss_m40_rchigh_tc

- GBW is set at ss_m40_rchigh as the benches see it. With the resistor's real coefficient the same corner gives 10.35 MHz, above the 10 MHz row but below the aim.
- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its 4.455 um fingers to its own operating point and prints how far the load's 1.59 um fingers and the bias unit's 2 um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off.
- The core's ratio to UT ln 8 / R comes from the bias cell's runs with the 1 um unit. The 2 um unit's range in that note is narrower at both ends, so the currents above err high at 125 C and low at -40 C.
- The drain junctions (n 0.32 fF/um, p 0.22 fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at tt 27 C: Cn1 by 12 %, C3 by 8 %, CLeff by 2 %.
- M7's drain at 1.45 V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope.
- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted.
- L6 comes out at 0.25 um, the length whose fT at gm/ID 16 meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C.
