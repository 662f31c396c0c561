# PTAT bias cell of the Miller OTA

The bias cell `ota_bias` sets the current of the Miller OTA. Its core is a self-biased loop of two branches that carries I = UT ln 8 / R, about 2 uA a branch at tt 27 C. The gate of the core's lvt pfet mirror is the port `vbp`, which drives M5 and M7 of the OTA directly, as the colmatch architecture asks in its section Bias cell and as the "Design review" note requires in its section Findings of the first review. A start-up circuit injects current while the core is off and draws a few nanoamperes at most once it runs. The layout places the primitives in two rows around one routing channel (5616 um2).

| Port | Use |
|---|---|
| `vdd` | supply, 1.8 V |
| `vss` | ground and substrate: PNP bases and collectors, nfet bodies, resistor substrate |
| `vbp` | gate of the core's pfet mirror, for M5 and M7 |

## Circuit

A pfet_01v8_lvt 1:1 mirror sits on top. Its diode (`vbp`) carries the branch with R. The nfet MA of the split-source pair has its source on the top of R (`top`), and R stands on the eight PNPs (`e8`). The mirror's output feeds the other branch (`gate`), where the nfet MB is diode-connected and stands on the single PNP (`e1`). Both nfets share the gate line `gate`. With equal currents the two sources sit at equal voltages, so the body effect of MA and MB cancels and V(R) = VEB1 - VEB8 = UT ln 8.

The start-up is a latch of seven devices around the node `sense` and the latch line `latch`. In the running state the gate line is high, and SENSE, an lvt nfet with its gate on the gate line, holds `sense` low through FOOT, an lvt nfet diode. LATCH_UP, a long pfet with its gate on `sense`, then holds `latch` at `vdd`, so neither HOLD nor INJECT conducts. DEFAULT, a pfet from `vbp` to `sense` with its gate on the gate line, is off or nearly so. The start-up therefore draws only what DEFAULT and INJECT leak.

At power-up the gate line is low. DEFAULT, whose well is on `vdd`, pulls `sense` up to `vbp`, and LATCH_DOWN, an nfet with its gate on `sense`, pulls `latch` low. HOLD, a long pfet from `vbp` to `sense` with its gate on `latch`, then keeps `sense` up after DEFAULT has turned off, and INJECT, a pfet from `vdd` with its gate on `latch`, drives the gate line. Once the gate line has passed about two thresholds, SENSE pulls `sense` down, LATCH_UP pulls `latch` back to `vdd`, and HOLD and INJECT turn off. Because the latch lets go only when the gate line has passed SENSE and FOOT, a supply that rises slowly and lifts the gate line with it still leaves the core running.

| Instance | Cell | Devices | Nets |
|---|---|---|---|
| MIRROR | `cm_mirror_pfetlvt_w1_l1_r1x1_d1` | pfet_01v8_lvt, 1 um by 1 um fingers, 4 a branch | ref `vbp`, out1 `gate`, s `vdd` |
| PAIR | `cm_pair_nfetlvt_w5_l2_f4x2_d1_split` | nfet_01v8_lvt, 5 um by 2 um fingers, 8 a half (W/L 20) | A: `vbp`, `gate`, `top`; B: `gate`, `gate`, `e1`; body `vss` |
| R | `cm_res_xhpo_w1p41_l4p375_s4` | res_xhigh_po_1p41, four 4.375 um segments, 26.99 kOhm at tt | `top` to `e8` |
| PNP | `cm_pnp_w3p4_l3p4_r1x8_d1` | pnp_05v5_W3p40L3p40, 1 and 8 with 16 dummies | `e1`, `e8`, base and collector `vss` |
| DEFAULT | `cm_fet_pfet_w0p42_l1_f2_d1_wvdd` | pfet_01v8, 0.42 um by 1 um, 2 fingers, well on `vdd` | `vbp` to `sense`, gate `gate` |
| HOLD | `cm_fet_pfet_w0p42_l8_f2_d1_wvdd` | pfet_01v8, 0.42 um by 8 um, 2 fingers, well on `vdd` | `vbp` to `sense`, gate `latch` |
| LATCH_UP | `cm_fet_pfet_w0p42_l8_f2_d1_wvdd` | as HOLD | `vdd` to `latch`, gate `sense` |
| LATCH_DOWN | `cm_fet_nfet_w0p42_l1_f2_d1` | nfet_01v8, 0.42 um by 1 um, 2 fingers | `latch` to `vss`, gate `sense` |
| SENSE | `cm_fet_nfetlvt_w2_l1_f4_d1` | nfet_01v8_lvt, 2 um by 1 um, 4 fingers | `sense` to `foot`, gate `gate` |
| FOOT | `cm_fet_nfetlvt_w2_l1_f4_d1` | as SENSE, diode-connected | `foot` to `vss` |
| INJECT | `cm_fet_pfet_w0p42_l1_f2_d1_wvdd` | as DEFAULT | `vdd` to `gate`, gate `latch` |

The design choices live in `blocks/ota_bias/design.tcl`. `blocks/ota_bias/ota_bias.tcl` writes `build/spice/ota_bias.spice` from them and, in Magic, draws every primitive. `make ota_bias` runs it and lays the cell out.

## Sizes

The mirror unit is four 1 x 1 um fingers a branch, the unit of the first OTA mirror (`cm_mirror_pfetlvt_w1_l1_r1x6x25_d1`). The OTA's design point has since moved to a 2 x 2 um unit, which the cell does not take yet (see Mirror unit). R is the 27 kOhm array, which gives 2.05 uA at tt 27 C. The PNPs are the kit's 3.4 um device.

The pair sets the headroom. MB's source sits at VEB1, up to 0.81 V at -40 C, with its body on the substrate, so the pair uses the lvt device for its lower threshold. At W/L 20 it runs in weak inversion, with VGS of MB between 0.43 V and 0.62 V over the corners (see Headroom). The 2 um length holds the pair to 80 um2 of gate a half.

SENSE and FOOT have 8 um of width each, so that they overpower HOLD at 125 C, where the running gate line is lowest (0.95 V to 1.03 V, VGS of MB plus VEB1 in the headroom table).

## Bench devices

Every bench of the cell includes `build/bench/ota_bias.spice`, which `make ota_bias` writes from the OTA's design point (`build/sizing/miller_ota.tcl`, written by `make sizing`) and from the design files of both blocks. No bench types a device size of its own.

| Subcircuit | Contents | Use |
|---|---|---|
| `ota_bias_load` | M5 and M7 of the design point on `vbp`, with their drains held at the OTA's common-mode level (0.35 V) | load in `startup`, `ptat` and the headroom study |
| `ota_bias_copy` | one unit of the core mirror's ratio | current meter on `vbp` |
| `ota_bias_rcopy` | the core's resistor array | meter of R |

At commit 794743a the design point gives M5 36 and M7 72 fingers of 2 x 2 um pfet_01v8_lvt, 432 um2 of gate on `vbp`. The generator stops on a design file that is missing or does not read as Tcl, a unit count that is not a whole number of at least 1, a mirror whose ratio disagrees with the counts, that does not fit one row or that leaves its unit size to the defaults, an nfet mirror and a common-mode level outside the supply. `tests/test_bias_bench.tcl` holds a case one step past each of these limits.

## Headroom

Both branches add their drops to the 1.8 V supply. For branch A (the diode side) they are the mirror's VSG, MA's VDS, V(R) and VEB8. For branch B they are the mirror output's VSD, MB's VGS and VEB1. A device's saturation voltage is the larger of the model's vdsat and 4 UT, where the weak-inversion factor 1 - exp(-VDS/UT) reaches 98 %. "Left" is the drain voltage above saturation of MA (branch A) and of the mirror output (branch B).

The table comes from `tclsh benches/study/headroom.tcl` at commit 794743a, on the schematic with the bench load on `vbp`, one run a corner in `build/run/study/headroom`. Every branch keeps at least 0.165 V, against the 0.1 V we require.

| Corner | VSG diode | VDS MA | V(R) | VEB8 | sat MA | left A | VSD out | VGS MB | VEB1 | sat out | left B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 0.615 | 0.379 | 0.038 | 0.769 | 0.080 | 0.299 | 0.406 | 0.584 | 0.810 | 0.108 | 0.298 |
| tt_27 | 0.530 | 0.571 | 0.055 | 0.644 | 0.103 | 0.467 | 0.569 | 0.533 | 0.699 | 0.153 | 0.415 |
| tt_125 | 0.414 | 0.855 | 0.081 | 0.451 | 0.137 | 0.717 | 0.814 | 0.460 | 0.526 | 0.222 | 0.592 |
| ss_m40 | 0.699 | 0.298 | 0.035 | 0.768 | 0.080 | 0.218 | 0.390 | 0.601 | 0.808 | 0.100 | 0.291 |
| ss_27 | 0.615 | 0.488 | 0.053 | 0.643 | 0.103 | 0.385 | 0.552 | 0.551 | 0.697 | 0.145 | 0.407 |
| ss_125 | 0.497 | 0.774 | 0.079 | 0.450 | 0.137 | 0.637 | 0.798 | 0.478 | 0.524 | 0.212 | 0.586 |
| ff_m40 | 0.530 | 0.461 | 0.040 | 0.769 | 0.080 | 0.380 | 0.422 | 0.566 | 0.811 | 0.116 | 0.306 |
| ff_27 | 0.446 | 0.652 | 0.057 | 0.645 | 0.103 | 0.549 | 0.586 | 0.515 | 0.700 | 0.162 | 0.423 |
| ff_125 | 0.334 | 0.930 | 0.084 | 0.452 | 0.137 | 0.792 | 0.829 | 0.444 | 0.528 | 0.235 | 0.593 |
| sf_m40 | 0.755 | 0.245 | 0.035 | 0.765 | 0.080 | 0.165 | 0.443 | 0.552 | 0.805 | 0.092 | 0.351 |
| sf_27 | 0.669 | 0.437 | 0.053 | 0.641 | 0.103 | 0.333 | 0.604 | 0.501 | 0.695 | 0.134 | 0.469 |
| sf_125 | 0.548 | 0.726 | 0.078 | 0.448 | 0.137 | 0.589 | 0.850 | 0.428 | 0.522 | 0.198 | 0.652 |
| fs_m40 | 0.471 | 0.518 | 0.040 | 0.771 | 0.080 | 0.438 | 0.371 | 0.616 | 0.812 | 0.128 | 0.244 |
| fs_27 | 0.390 | 0.706 | 0.058 | 0.646 | 0.103 | 0.603 | 0.534 | 0.565 | 0.701 | 0.177 | 0.357 |
| fs_125 | 0.290 | 0.969 | 0.087 | 0.454 | 0.137 | 0.832 | 0.772 | 0.497 | 0.531 | 0.259 | 0.513 |
| ss_m40_rchigh | 0.690 | 0.307 | 0.035 | 0.768 | 0.080 | 0.226 | 0.394 | 0.597 | 0.808 | 0.094 | 0.300 |
| ff_125_rclow | 0.354 | 0.911 | 0.084 | 0.451 | 0.137 | 0.774 | 0.822 | 0.451 | 0.527 | 0.250 | 0.573 |

All values are in volts. The architecture's estimate of 1.88 V for branch B at ss -40 C assumed a narrow nfet with VGS 0.82 V, while the wide lvt pair needs 0.60 V there.

## Currents

The `ptat` bench measures the branch currents with units of the mirror whose drains are held at the diode's and at the output's drain voltage, and the current through R with a copy of the array held at the core's R voltage. Its start-up figure is the cell's supply current less the output branch and the current through R, which leaves the leakage of the start-up.

The table comes from `signoff sim signoff/miller_ota.toml startup ptat -j 2` at commit 794743a, on the extracted layout, one `ptat` run a corner.

| Corner | Core (diode branch), uA | Branch on e1, uA | Through R, uA | Branch ratio | V(R), mV | UT ln 8, mV | V(R) / UT ln 8 | I R / UT ln 8 | Start-up branch, nA |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.391 | 1.316 | 1.391 | 0.946 | 37.52 | 41.78 | 0.898 | 0.898 | 0.037 |
| tt_27 | 2.048 | 2.064 | 2.048 | 1.008 | 55.25 | 53.78 | 1.027 | 1.027 | 0.037 |
| tt_125 | 3.014 | 3.230 | 3.013 | 1.071 | 81.01 | 71.34 | 1.135 | 1.136 | 1.7 |
| ss_m40 | 1.301 | 1.194 | 1.301 | 0.918 | 35.08 | 41.78 | 0.840 | 0.840 | 0.036 |
| ss_27 | 1.969 | 1.943 | 1.969 | 0.987 | 53.11 | 53.78 | 0.988 | 0.988 | 0.036 |
| ss_125 | 2.922 | 3.064 | 2.921 | 1.049 | 78.53 | 71.34 | 1.101 | 1.101 | 1.5 |
| ff_m40 | 1.477 | 1.436 | 1.477 | 0.972 | 39.83 | 41.78 | 0.953 | 0.953 | 0.038 |
| ff_27 | 2.128 | 2.192 | 2.128 | 1.030 | 57.42 | 53.78 | 1.068 | 1.068 | 0.039 |
| ff_125 | 3.146 | 3.488 | 3.142 | 1.109 | 84.50 | 71.34 | 1.184 | 1.185 | 3.4 |
| sf_m40 | 1.294 | 1.188 | 1.294 | 0.917 | 34.91 | 41.78 | 0.835 | 0.835 | 0.036 |
| sf_27 | 1.966 | 1.940 | 1.966 | 0.987 | 53.04 | 53.78 | 0.986 | 0.986 | 0.037 |
| sf_125 | 2.917 | 3.053 | 2.915 | 1.047 | 78.39 | 71.34 | 1.099 | 1.099 | 1.6 |
| fs_m40 | 1.481 | 1.440 | 1.481 | 0.972 | 39.94 | 41.78 | 0.956 | 0.956 | 0.038 |
| fs_27 | 2.141 | 2.215 | 2.141 | 1.035 | 57.76 | 53.78 | 1.074 | 1.074 | 0.038 |
| fs_125 | 3.238 | 3.704 | 3.233 | 1.144 | 86.92 | 71.34 | 1.218 | 1.220 | 5.3 |
| ss_m40_rchigh | 1.138 | 1.045 | 1.138 | 0.918 | 35.28 | 41.78 | 0.844 | 0.844 | 0.036 |
| ff_125_rclow | 3.658 | 4.019 | 3.655 | 1.099 | 83.59 | 71.34 | 1.172 | 1.172 | 2.6 |

The core follows UT ln 8 / R within -16 % and +22 %, and the error grows with temperature. Most of it is the mirror. Its output sits on the gate line, whose voltage falls with temperature by about 2.5 mV/K while the diode's VSG falls by about 1.2 mV/K (headroom table). The output's VSD is therefore 0.10 V to 0.31 V below the diode's VSG at -40 C and 0.30 V to 0.50 V above it at 125 C. The lvt pfet at 1 um in weak inversion changes its current by 0.16 to 0.30 per volt of VSD at these corners, so the branch ratio runs from 0.92 to 1.14. The unequal currents reach V(R) twice, through the PNPs (UT ln of the ratio) and through the pair (n UT ln of it). The PNPs' own part, VEB1 - VEB8 less UT ln of 8 times the ratio, is 1.0 % to 1.8 % of UT ln 8.

These currents are those of the signed-off simulation, in which R has no temperature coefficient. `tclsh benches/study/res_tc.tcl` at commit 794743a runs the cell with the coefficient applied to a copy of the array, as the note "Temperature coefficient of res_xhigh_po in the bias cell" describes. It gives 1.20 uA at tt -40 C, 2.06 uA at tt 27 C and 3.79 uA at tt 125 C, 0.97 uA at ss -40 C with R high and 4.51 uA at ff 125 C with R low.

## Start-up

The `startup` bench loads `vbp` with `ota_bias_load` and measures the core current with one unit of the mirror whose drain is held at `vbp`. Its reference is the running state of the same corner, found by an operating point before the transients and held to UT ln 8 / R, with R measured on a copy of the array at 2 uA. The three cases are a supply ramp from 0 V in 1 us, a ramp in 1 ms, and a core held off (`vbp` switched to the supply and the gate line to `vss`) with the supply up, released at 2 us. Each case is judged by the largest departure from the reference from 2 us after the ramp or the release to the end of its run (err), and its settling time is the last time the current is more than 5 % off. Our rows require err at most 5 % in every case, the running current at least 1 uA and I R / UT ln 8 between 0.8 and 1.25, at every corner. A core that never starts fails the first three rows by 100 %, and a dead operating point fails the last two. The start-up's draw in the running state is the `ptat` bench's start-up figure (last column of the Currents table), held to 100 nA.

The table comes from the same run as the Currents table (`signoff sim signoff/miller_ota.toml startup ptat -j 2` at commit 794743a, extracted layout), one `startup` run a corner. The settling times of both ramps are counted from the start of the ramp, with the supply at that moment beside the 1 ms one.

| Corner | Running, uA | I R / UT ln 8 | 1 us ramp: err, % | settled at, us | 1 ms ramp: err, % | settled at, us (supply, V) | held: err, % | settled after release, us |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.391 | 0.898 | 0.073 | 1.31 | 3.1e-03 | 958 (1.73) | 0.082 | 0.31 |
| tt_27 | 2.048 | 1.027 | 0.044 | 1.20 | 1.6e-03 | 925 (1.67) | 0.050 | 0.37 |
| tt_125 | 3.014 | 1.136 | 0.029 | 0.92 | 4.7e-04 | 871 (1.57) | 0.033 | 0.32 |
| ss_m40 | 1.301 | 0.840 | 0.090 | 1.27 | 3.7e-03 | 963 (1.73) | 0.101 | 0.40 |
| ss_27 | 1.969 | 0.988 | 0.050 | 1.21 | 1.7e-03 | 931 (1.68) | 0.057 | 0.39 |
| ss_125 | 2.922 | 1.101 | 0.032 | 1.04 | 7.8e-04 | 879 (1.58) | 0.037 | 0.38 |
| ff_m40 | 1.477 | 0.953 | 0.061 | 1.31 | 2.7e-03 | 954 (1.72) | 0.068 | 0.27 |
| ff_27 | 2.128 | 1.068 | 0.039 | 1.16 | 1.4e-03 | 919 (1.65) | 0.044 | 0.31 |
| ff_125 | 3.146 | 1.185 | 0.022 | 1.32 | 3.2e-04 | 862 (1.55) | 0.024 | 0.25 |
| sf_m40 | 1.294 | 0.836 | 0.100 | 1.64 | 3.9e-03 | 963 (1.73) | 0.141 | 1.00 |
| sf_27 | 1.966 | 0.986 | 0.051 | 1.22 | 1.8e-03 | 930 (1.67) | 0.063 | 0.78 |
| sf_125 | 2.917 | 1.099 | 0.033 | 0.98 | 7.2e-04 | 878 (1.58) | 0.038 | 0.56 |
| fs_m40 | 1.481 | 0.956 | 0.059 | 1.42 | 2.6e-03 | 958 (1.72) | 0.064 | 0.58 |
| fs_27 | 2.141 | 1.074 | 0.038 | 1.24 | 1.3e-03 | 923 (1.66) | 0.042 | 0.39 |
| fs_125 | 3.238 | 1.220 | 0.015 | 1.23 | 3.1e-04 | 863 (1.55) | 0.017 | 0.21 |
| ss_m40_rchigh | 1.138 | 0.845 | 0.104 | 1.06 | 4.2e-03 | 963 (1.73) | 0.119 | 0.30 |
| ff_125_rclow | 3.658 | 1.172 | 0.021 | 1.30 | 1.1e-04 | 861 (1.55) | 0.023 | 0.25 |

The core is within 5 % of its running current at most 1.64 us after the start of a 1 us ramp and 1.00 us after release (both at sf -40 C), and from then on within 0.15 %. At -40 C it settles 1.06 us to 1.64 us after the start of the 1 us ramp, after the ramp has ended, which is why the rows judge from 2 us after the ramp rather than at its end (the "Design review" note, section Findings of the first review). In the 1 ms ramp the core follows the supply and is within 5 % once the supply passes 1.55 V to 1.58 V at 125 C and 1.72 V to 1.73 V at -40 C. The start-up draws at most 5.3 nA (fs 125 C).

On the schematic the margin is smaller. `signoff sim signoff/miller_ota.toml startup ptat --schematic -j 2 --out build/sim_schematic` at commit 794743a passes both ramps at every corner, but the held case at sf -40 C is 19.3 % off, because the core settles only 2.28 us after release. Sign-off judges the extracted layout, so no row fails, but the point is open (see Open points).

The start-up detector `ota_bias::startup` in `blocks/ota_bias/startup.tcl` computes err and the settling time from a trace that ngspice's `wrdata` wrote, in the same way as the deck. Its test reads a trace recorded from the 1 us ramp at tt 27 C and finds the deck's settling time. The same trace passes 4.9 % off either way, and fails 5.1 % and 6 % off either way, as do a recorded dead core, a missing, empty or garbled trace and a trace that ends before the judging time. A second recorded trace, the first start-up's 1 us ramp at sf -40 C on the extracted layout, enters the band only at 3.41 us and ends 1.1 % off. It fails by 54 %, as the deck found, although its end would pass.

## Mirror unit

The OTA's design point puts the core's two pfets, M5 and M7 in one mirror family with a 2 x 2 um lvt unit, and the note "Sizing of the Miller OTA" asks the cell to take that unit over. We built the cell with it at commit 9270c7e and ran the same commands as above. On the extracted layout every row of the cell holds:

- The branch ratio runs from 0.958 to 1.061 and I R / UT ln 8 from 0.878 to 1.133, against 0.917 to 1.144 and 0.835 to 1.220 with the 1 um unit.
- The held case is at most 0.48 % off and settles at most 1.45 us after release (sf -40 C).
- The least headroom is 0.132 V (branch A at sf -40 C), since the diode's VSG grows by 30 mV to 42 mV.
- The cell grows to 5876.5 um2.

On the schematic, however, the core stays dead after the 1 ms ramp at ss -40 C and ss_m40_rchigh, and the held case is 95 % off at sf -40 C, 7.9 % at sf 27 C and 6.4 % at ss_m40_rchigh. The start-up cannot yet carry the real load on `vbp` with the larger unit, so the cell keeps the 1 um unit (commit 794743a reverts the change), and the pending row `colmatch:bias:mirror_family` says why.

## Open points

- The primitive cells and the cell `ota_bias` pass DRC and LVS in `signoff run signoff/miller_ota.toml --only drc,lvs -j 2` at commit 794743a (29 of 29 cells each).
- The start-up has little margin on the schematic with the real load. The held case fails at sf -40 C there, and with the 2 x 2 um unit four corners fail. The start-up must be made stronger before the cell can take the unit of the OTA's mirror family.
- With R's temperature coefficient the running current at ss -40 C with R high is 0.97 uA, under the 1 uA of the `startup_running` row, which the sign-off cannot see.
- Mismatch is not simulated. The mirror unit has 4 um2 of gate a branch in weak inversion, and its offset moves V(R) directly. The OTA's M5 and M7 copy through the same unit.
- The core current's departure from UT ln 8 / R (-16 % to +22 %) is mostly the 1 um mirror unit's drain-voltage dependence. The stretch rows `ptat_mirror`, `ptat_vr` and `ptat_ratio` show it, and `ptat_branch_b` reads 4.02 uA at ff 125 C with R low, over its 4 uA.
- The primitives take 2303 um2 before wiring and the drawn cell 5616 um2 (area figures of the drc run above), against 2500 um2 for the bias cell in the area row of the colmatch architecture, section Budgets at tt 27 C. The start-up takes 597 um2 of the primitives, HOLD and LATCH_UP 167 um2 each, and the pair 746 um2.

## History of the start-up

The present start-up is the third design. The runs below were made on exports of the named commits with `make cells ota_bias`, then `signoff sim signoff/miller_ota.toml startup -j 2` on the extracted layout and the same with `--schematic`. The bench of that time loaded `vbp` with 124 fingers of 1 x 1 um.

- The first design (up to commit 9ea627e) copied about 1/120 of the core current into `sense` through two long lvt pfets in series (COPY1, COPY2). DEFAULT and INJECT were 8 um long, and INJECT, an nfet, pulled `vbp` to `vss`. It passed every case on the schematic. On the extracted layout the 1 us ramp at sf -40 C ended 54 % off, because the core entered the 5 % band only at 3.41 us, and the core stayed dead after the 1 ms ramp at ff -40 C. Its sf -40 C figures are those of the late trace that the detector's test reads.
- The second design (commit b7423a5) dropped COPY, shortened DEFAULT and INJECT to 1 um and added a latch (HOLD, HOLD_OFF, HOLD_ON) that kept `sense` up while the core crept up with a slow ramp. INJECT still pulled `vbp` to `vss`. It passed every case on the extracted layout, but on the schematic the core stayed dead after the 1 ms ramp at ss -40 C, sf -40 C and ss_m40_rchigh.
- The third design (from commit ec63d37) is the one described above. Because INJECT pulled `vbp` down, and with it the sources of DEFAULT and HOLD, it now drives the gate line from `vdd` and leaves `vbp` to the mirror.
