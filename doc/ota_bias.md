# PTAT bias cell of the Miller OTA

The bias cell `ota_bias` sets the current of the Miller OTA. Its core is a self-biased loop of two branches that carries I = UT ln 8 / R, about 2.1 uA a branch at tt 27 C. The core's two pfets, the OTA's tail source M5 and its second-stage load M7 form one interdigitated pfet_01v8_lvt mirror array, the bias mirror of the OTA's design point, so the tail and load currents are matched to the core as the colmatch architecture asks in its section Bias cell. A start-up circuit injects current while the core is off and draws about 2 nA at most once it runs. The layout places the primitives in two rows around one routing channel (12250 um2).

| Port | Use |
|---|---|
| `vdd` | supply, 1.8 V |
| `vss` | ground and substrate: PNP bases and collectors, nfet bodies, resistor substrate |
| `vbp` | common gate of the mirror family, the core's diode |
| `tail` | drain of M5, the OTA's tail |
| `out` | drain of M7, the OTA's output |

## Circuit

The mirror's diode (`vbp`) carries the branch with R. The nfet MA of the split-source pair has its source on the top of R (`top`), and R stands on the eight PNPs (`e8`). The mirror's first output feeds the other branch (`gate`), where the nfet MB is diode-connected and stands on the single PNP (`e1`). Both nfets share the gate line `gate`. With equal currents the two sources sit at equal voltages, so the body effect of MA and MB cancels and V(R) = VEB1 - VEB8 = UT ln 8. The mirror's second and third outputs are M5 (`tail`) and M7 (`out`).

The start-up is a latch of eight devices around the node `sense` and the latch line `latch`. In the running state the gate line is high, and SENSE, an lvt nfet with its gate on the gate line, holds `sense` low through FOOT, an lvt nfet diode. LATCH_UP, a long pfet with its gate on `sense`, then holds `latch` at `vdd`, so neither HOLD nor INJECT conducts, and PULL, whose gate is on `sense`, is off. DEFAULT, a pfet from `vbp` to `sense` with its gate on the gate line, is off or nearly so. The start-up therefore draws only what DEFAULT, INJECT and PULL leak.

At power-up the gate line is low. DEFAULT, whose well is on `vdd`, pulls `sense` up to `vbp`, and LATCH_DOWN, an nfet with its gate on `sense`, pulls `latch` low. HOLD, a long pfet from `vbp` to `sense` with its gate on `latch`, then keeps `sense` up after DEFAULT has turned off. INJECT, a pfet from `vdd` with its gate on `latch`, drives the gate line, and PULL, an nfet from `vbp` to `vss` with its gate on `sense`, discharges `vbp` and with it the gates of the whole mirror family. Once the gate line has passed about two thresholds, SENSE pulls `sense` down, LATCH_UP pulls `latch` back to `vdd`, and INJECT and PULL turn off. Because the latch lets go only when the gate line has passed SENSE and FOOT, a supply that rises slowly and lifts the gate line with it still leaves the core running.

| Instance | Cell | Devices | Nets |
|---|---|---|---|
| MIRROR | the design point's `bias_mirror`, now `cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1` | pfet_01v8_lvt, 2 um by 2 um fingers, 4 a unit | ref `vbp`, out1 `gate`, out2 `tail`, out3 `out`, s `vdd` |
| PAIR | `cm_pair_nfetlvt_w5_l2_f4x2_d1_split` | nfet_01v8_lvt, 5 um by 2 um fingers, 8 a half (W/L 20) | A: `vbp`, `gate`, `top`; B: `gate`, `gate`, `e1`; body `vss` |
| R | `cm_res_xhpo_w1p41_l4p15_s4` | res_xhigh_po_1p41, four 4.15 um segments, 25.53 kOhm at tt 27 C with its coefficient | `top` to `e8` |
| PNP | `cm_pnp_w3p4_l3p4_r1x8_d1` | pnp_05v5_W3p40L3p40, 1 and 8 with 16 dummies | `e1`, `e8`, base and collector `vss` |
| DEFAULT | `cm_fet_pfet_w0p42_l1_f2_d1_wvdd` | pfet_01v8, 0.42 um by 1 um, 2 fingers, well on `vdd` | `vbp` to `sense`, gate `gate` |
| HOLD | `cm_fet_pfet_w0p42_l8_f2_d1_wvdd` | pfet_01v8, 0.42 um by 8 um, 2 fingers, well on `vdd` | `vbp` to `sense`, gate `latch` |
| LATCH_UP | `cm_fet_pfet_w0p42_l8_f2_d1_wvdd` | as HOLD | `vdd` to `latch`, gate `sense` |
| LATCH_DOWN | `cm_fet_nfet_w0p42_l1_f2_d1` | nfet_01v8, 0.42 um by 1 um, 2 fingers | `latch` to `vss`, gate `sense` |
| SENSE | `cm_fet_nfetlvt_w2_l1_f4_d1` | nfet_01v8_lvt, 2 um by 1 um, 4 fingers | `sense` to `foot`, gate `gate` |
| FOOT | `cm_fet_nfetlvt_w2_l1_f4_d1` | as SENSE, diode-connected | `foot` to `vss` |
| INJECT | `cm_fet_pfet_w0p42_l1_f2_d1_wvdd` | as DEFAULT | `vdd` to `gate`, gate `latch` |
| PULL | `cm_fet_nfet_w0p42_l1_f2_d1` | as LATCH_DOWN | `vbp` to `vss`, gate `sense` |

The design choices live in `blocks/ota_bias/design.tcl`, except the mirror, which `blocks/ota_bias/ota_bias.tcl` reads from the OTA's design point (`build/sizing/miller_ota.tcl`, written by `make sizing`). The generator writes `build/spice/ota_bias.spice` and, in Magic, draws every primitive. `make ota_bias` runs it and lays the cell out.

## Sizes

The mirror is exactly the design point's `bias_mirror`. At commit e2c52bf that is `{-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}}`, so the core's branches have 4 fingers each, M5 36 and M7 72, 464 um2 of gate on `vbp`. The generator stops unless the ratio is 1 1 followed by the point's `tail_units` and `second_units`. The layout check (`tclsh colmatch/check/check_layout.tcl build/mag/cm_*.mag build/mag/ota_bias.mag` at commit e2c52bf) puts the centroids of all four branches at the centre of the array.

R is four segments of 4.15 um. With the resistor's temperature coefficient the running current at ss -40 C with R high is 1.070 uA, 7.0 % over the 1 uA of the `startup_running` row (Start-up table). The 4.375 um segments of the earlier cell gave 1.019 uA there with the family mirror. The PNPs are the kit's 3.4 um device.

The pair sets the headroom. MB's source sits at VEB1, up to 0.81 V at -40 C, with its body on the substrate, so the pair uses the lvt device for its lower threshold. At W/L 20 it runs in weak inversion, with VGS of MB between 0.44 V and 0.61 V over the corners (see Headroom). The 2 um length holds the pair to 80 um2 of gate a half.

SENSE and FOOT have 8 um of width each, so that they overpower HOLD at 125 C, where the running gate line is lowest. PULL has the size of LATCH_DOWN. Together with MA it brings the 464 um2 of gate on `vbp` down within 20 ns after the held core is released (see Start-up), and its leakage with `sense` at 0.1 V to 0.3 V in the running state is part of the start-up figure.

## Bench devices

Every bench of the cell includes `build/bench/ota_bias.spice`, which `make ota_bias` writes from the OTA's design point and from the design files of both blocks. No bench types a device size of its own.

| Subcircuit | Contents | Use |
|---|---|---|
| `ota_bias_load` | `tail` held at the point's `tail_voltage`, `out` at the OTA's common-mode level `vcm` | drains of M5 and M7 in `startup`, `ptat` and both studies |
| `ota_bias_copy` | one unit of the mirror family (4 fingers of 2 x 2 um) | current meter on `vbp` |
| `ota_bias_rcopy` | the core's resistor array | meter of R |

The generator stops on a design file that is missing or does not read as Tcl, a unit count that is not a whole number of at least 1, a mirror whose ratio disagrees with the counts, that does not fit one row or that leaves its unit size to the defaults, an nfet mirror, and a common-mode level or tail voltage that is no voltage or lies outside the supply. `tests/test_bias_bench.tcl` holds a case one step past each of these limits.

## Resistor coefficient

ngspice drops the temperature coefficient of the res_xhigh_po body, as the note "Temperature coefficient of res_xhigh_po in the bias cell" describes. The `startup` and `ptat` benches and the headroom study therefore apply the model's coefficient through the shared step of the benches (`benches/resistor_tc.ctl`) before their first analysis, so every row of the cell is held with the real resistor. The step reaches the cell's array and the bench's copy of it, twelve bodies in all.

The step and that note's method (a copy of the array with its body lengths scaled) give the same core current. `tclsh tests/test_bias_tc.tcl` at commit e2c52bf runs both at the 17 corners on the schematic and requires agreement within 3 %. They agree within 0.0001 %, for example 4.4997 uA both ways at ff 125 C with R and C low. For the cell of that note (4.375 um segments, 1 x 1 um mirror unit) the step gives 4.506 uA there against the note's 4.508 uA, a 0.04 % difference, from the `ptat` bench with the step added on an export of commit a403a16. The present cell reads 4.50 uA at that corner although R is 4.9 % lower, because the family mirror's branch ratio is closer to 1 (I R / UT ln 8 is 1.095 against 1.154).

## Headroom

Both branches add their drops to the 1.8 V supply. For branch A (the diode side) they are the mirror's VSG, MA's VDS, V(R) and VEB8. For branch B they are the mirror output's VSD, MB's VGS and VEB1. A device's saturation voltage is the larger of the model's vdsat and 4 UT, where the weak-inversion factor 1 - exp(-VDS/UT) reaches 98 %. "Left" is the drain voltage above saturation of MA (branch A) and of the mirror output (branch B).

The table comes from `signoff extract signoff/miller_ota.toml ota_bias`, then `tclsh benches/study/headroom.tcl -extracted build/extracted/ota_bias.spice` at commit e2c52bf, on the extracted cell with M5 and M7 inside and their drains held by `ota_bias_load`, with the resistor's coefficient, one run a corner in `build/run/study/headroom_extracted`. The study probes the extracted finger of MA and of the mirror output that has the same model and nets as in the schematic. The least headroom is 0.140 V, in branch A at sf -40 C, against the 0.1 V we require. The same study on the schematic (`tclsh benches/study/headroom.tcl`) gives the same least values. `tests/test_bias_headroom.tcl` checks the lookup of the extracted fingers on a made-up netlist.

| Corner | VSG diode | VDS MA | V(R) | VEB8 | sat MA | left A | VSD out | VGS MB | VEB1 | sat out | left B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Corner | VSG diode | VDS MA | V(R) | VEB8 | sat MA | left A | VSD out | VGS MB | VEB1 | sat out | left B |
| tt_m40 | 0.645 | 0.350 | 0.039 | 0.767 | 0.080 | 0.270 | 0.409 | 0.582 | 0.809 | 0.102 | 0.307 |
| tt_27 | 0.574 | 0.527 | 0.054 | 0.645 | 0.103 | 0.424 | 0.566 | 0.534 | 0.699 | 0.151 | 0.415 |
| tt_125 | 0.489 | 0.775 | 0.077 | 0.459 | 0.137 | 0.638 | 0.797 | 0.471 | 0.532 | 0.234 | 0.562 |
| ss_m40 | 0.726 | 0.271 | 0.037 | 0.767 | 0.080 | 0.190 | 0.391 | 0.601 | 0.808 | 0.095 | 0.296 |
| ss_27 | 0.654 | 0.448 | 0.053 | 0.645 | 0.103 | 0.345 | 0.548 | 0.554 | 0.699 | 0.142 | 0.405 |
| ss_125 | 0.567 | 0.699 | 0.075 | 0.459 | 0.137 | 0.561 | 0.778 | 0.490 | 0.532 | 0.223 | 0.555 |
| ff_m40 | 0.564 | 0.429 | 0.040 | 0.767 | 0.080 | 0.348 | 0.427 | 0.563 | 0.809 | 0.111 | 0.317 |
| ff_27 | 0.494 | 0.605 | 0.056 | 0.645 | 0.103 | 0.502 | 0.585 | 0.515 | 0.700 | 0.161 | 0.425 |
| ff_125 | 0.413 | 0.849 | 0.079 | 0.460 | 0.137 | 0.712 | 0.814 | 0.452 | 0.533 | 0.248 | 0.567 |
| sf_m40 | 0.778 | 0.221 | 0.037 | 0.764 | 0.080 | 0.140 | 0.443 | 0.551 | 0.805 | 0.090 | 0.354 |
| sf_27 | 0.705 | 0.400 | 0.053 | 0.642 | 0.103 | 0.296 | 0.600 | 0.504 | 0.696 | 0.135 | 0.464 |
| sf_125 | 0.615 | 0.653 | 0.075 | 0.457 | 0.137 | 0.515 | 0.830 | 0.440 | 0.530 | 0.213 | 0.617 |
| fs_m40 | 0.508 | 0.484 | 0.040 | 0.769 | 0.080 | 0.403 | 0.376 | 0.613 | 0.811 | 0.118 | 0.258 |
| fs_27 | 0.440 | 0.657 | 0.056 | 0.646 | 0.103 | 0.554 | 0.534 | 0.565 | 0.701 | 0.170 | 0.364 |
| fs_125 | 0.366 | 0.894 | 0.079 | 0.461 | 0.137 | 0.757 | 0.761 | 0.504 | 0.535 | 0.263 | 0.499 |
| ss_m40_rchigh | 0.717 | 0.280 | 0.037 | 0.767 | 0.080 | 0.199 | 0.395 | 0.597 | 0.808 | 0.090 | 0.306 |
| ff_125_rclow | 0.433 | 0.831 | 0.078 | 0.458 | 0.137 | 0.693 | 0.809 | 0.459 | 0.532 | 0.262 | 0.547 |

All values are in volts. The diode's VSG is 23 mV to 79 mV higher than in the table of the 1 x 1 um cell, which had no coefficient. At 125 C part of that is the higher current that the coefficient gives. At -40 C V(R) is below UT ln 8 because the core's branch ratio is under 1 there.

## Currents

The `ptat` bench measures the branch currents with units of the family whose drains are held at the diode's and at the output's drain voltage, and the current through R with a copy of the array held at the core's R voltage. M5 and M7 are read at the sources of `ota_bias_load`. Its start-up figure is the cell's supply current less the output branch, the current through R, M5 and M7, which leaves the leakage of the start-up.

The table comes from `signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec -j 3` at commit e2c52bf, on the extracted layout with the resistor's coefficient, one `ptat` run a corner.

| Corner | Core (diode branch), uA | Branch on e1, uA | Through R, uA | M5, uA | M7, uA | Branch ratio | V(R), mV | UT ln 8, mV | V(R) / UT ln 8 | I R / UT ln 8 | Start-up branch, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.288 | 1.251 | 1.288 | 11.33 | 25.01 | 0.972 | 38.57 | 41.78 | 0.923 | 0.923 | 0.039 |
| tt_27 | 2.129 | 2.128 | 2.129 | 18.92 | 40.73 | 0.999 | 54.35 | 53.78 | 1.011 | 1.011 | 0.040 |
| tt_125 | 3.831 | 3.920 | 3.829 | 34.29 | 72.74 | 1.023 | 76.72 | 71.35 | 1.075 | 1.076 | 1.55 |
| ss_m40 | 1.234 | 1.183 | 1.234 | 10.74 | 23.86 | 0.959 | 36.95 | 41.78 | 0.884 | 0.884 | 0.038 |
| ss_27 | 2.075 | 2.055 | 2.075 | 18.30 | 39.53 | 0.991 | 52.96 | 53.78 | 0.985 | 0.985 | 0.039 |
| ss_125 | 3.758 | 3.812 | 3.757 | 33.39 | 70.88 | 1.014 | 75.27 | 71.35 | 1.055 | 1.055 | 1.53 |
| ff_m40 | 1.340 | 1.317 | 1.340 | 11.89 | 26.11 | 0.983 | 40.12 | 41.78 | 0.960 | 0.960 | 0.040 |
| ff_27 | 2.184 | 2.203 | 2.184 | 19.56 | 41.99 | 1.009 | 55.75 | 53.78 | 1.037 | 1.037 | 0.041 |
| ff_125 | 3.922 | 4.069 | 3.920 | 35.54 | 75.34 | 1.038 | 78.54 | 71.35 | 1.101 | 1.101 | 1.78 |
| sf_m40 | 1.230 | 1.181 | 1.230 | 10.64 | 23.74 | 0.960 | 36.85 | 41.78 | 0.882 | 0.882 | 0.038 |
| sf_27 | 2.074 | 2.055 | 2.074 | 18.20 | 39.43 | 0.991 | 52.93 | 53.78 | 0.984 | 0.984 | 0.040 |
| sf_125 | 3.756 | 3.807 | 3.754 | 33.25 | 70.66 | 1.014 | 75.22 | 71.35 | 1.054 | 1.055 | 1.61 |
| fs_m40 | 1.341 | 1.318 | 1.341 | 11.99 | 26.19 | 0.982 | 40.17 | 41.78 | 0.961 | 0.962 | 0.040 |
| fs_27 | 2.189 | 2.212 | 2.189 | 19.73 | 42.24 | 1.010 | 55.89 | 53.78 | 1.039 | 1.039 | 0.041 |
| fs_125 | 3.967 | 4.165 | 3.965 | 36.46 | 77.24 | 1.050 | 79.44 | 71.35 | 1.114 | 1.114 | 2.18 |
| ss_m40_rchigh | 1.070 | 1.026 | 1.070 | 9.31 | 20.79 | 0.959 | 37.14 | 41.78 | 0.889 | 0.889 | 0.038 |
| ff_125_rclow | 4.501 | 4.655 | 4.499 | 40.64 | 86.11 | 1.034 | 78.12 | 71.35 | 1.095 | 1.095 | 1.68 |

The branch ratio runs from 0.959 to 1.050 and I R / UT ln 8 from 0.882 to 1.114, against 0.917 to 1.144 and 0.835 to 1.220 with the 1 x 1 um unit. The mirror's output still sits on the gate line, whose voltage falls with temperature faster than the diode's VSG, so the ratio still rises with temperature, but the 2 um unit changes its current less with its drain voltage. M5 carries 8.6 to 9.2 times the core current and M7 18.8 to 19.5 times, against their 9 and 18 units, because their drains at 1.35 V and 0.35 V leave them other drain voltages than the diode's.

With the coefficient the core current runs from 1.07 uA (ss -40 C, R high) to 4.50 uA (ff 125 C, R low). The stretch rows `ptat_core`, `ptat_branch_b` and `ptat_resistor` (at most 4 uA) miss at ff 125 C with R low and, for the e1 branch, at ff 125 C and fs 125 C. The stretch rows `ptat_vr` and `ptat_ratio` (0.9 to 1.1) miss at five corners, lowest 0.882 at sf -40 C and highest 1.114 at fs 125 C. `ptat_mirror` holds, at most 1.0499 at fs 125 C.

## Start-up

The `startup` bench measures the core current with one unit of the family whose drain is held at `vbp`. Its reference is the running state of the same corner, found by an operating point before the transients and held to UT ln 8 / R, with R measured on a copy of the array at 2 uA. The three cases are a supply ramp from 0 V in 1 us, a ramp in 1 ms, and a core held off (`vbp` switched to the supply and the gate line to `vss`) with the supply up, released at 2 us. Each case is judged by the largest departure from the reference from 2 us after the ramp or the release to the end of its run (err), and its settling time is the last time the current is more than 5 % off. Our rows require err at most 5 % in every case, the running current at least 1 uA and I R / UT ln 8 between 0.8 and 1.25, at every corner. A core that never starts fails the first three rows by 100 %, and a dead operating point fails the last two. The start-up's draw in the running state is the `ptat` bench's start-up figure (last column of the Currents table), held to 100 nA.

### Why the third start-up failed with the family mirror

With M5 and M7 inside the cell (commit 7b9432f, the third start-up) `signoff sim signoff/miller_ota.toml startup --schematic --corner C` passes both ramps at ss -40 C, ss_m40_rchigh and sf -40 C, but the held case is 7.6 %, 45.9 % and 98.0 % off there. On the extracted layout it is 10.8 % off at ss_m40_rchigh. We wrote the nodes of the held case at sf -40 C on the schematic out with `wrdata`:

- Released at 2 us, INJECT lifts the gate line to 1.47 V within 90 ns (running value 1.35 V). MA pulls `vbp` down from 1.8 V, but only to 1.51 V before SENSE trips, because `vbp` carries the gates of the whole family (464 um2).
- The latch lets go at 2.1 us. MB, now far above its running current, discharges the gate line to 1.15 V to 1.23 V, where it carries only what the mirror's output gives with `vbp` at 1.3 V.
- The core is then a loop with gain near one at a few nanoamperes. Its current is 5 nA at 2.1 us and 42 nA at 4.9 us, against 1.17 uA running.

The slow ramp does not show this, because the supply itself lifts the loop. In the 1 ms ramp at ss_m40_rchigh the latch sets at about 0.7 V of supply and lets go at about 1.1 V, when the core carries 2 nA. The core then follows the supply, 0.39 uA at 1.44 V and within 5 % from 1.70 V, with and without PULL alike.

The start-up had to bring `vbp` down, not only the gate line. PULL does so as long as `sense` is up, that is, until the gate line has passed SENSE and FOOT. In the same held case at commit 5f32cff, `vbp` falls to 0.75 V within 20 ns of release (running 1.02 V) while INJECT lifts the gate line, the latch lets go at about 2.05 us, and the core comes back to its running current from above, within 5 % 0.66 us after release. An overdriven core settles quickly, because its diode then charges `vbp` with several times the running current. `tests/test_bias_startup.tcl` reads both held traces at sf -40 C (commit 5f32cff with and without PULL) and finds the deck's 0.071 % and 97.4 %.

### Results

The table comes from the same run as the Currents table (`signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec -j 3` at commit e2c52bf, extracted layout, resistor coefficient), one `startup` run a corner. The settling times of both ramps are counted from the start of the ramp, with the supply at that moment beside the 1 ms one.

| Corner | Running, uA | I R / UT ln 8 | 1 us ramp: err, % | settled at, us | 1 ms ramp: err, % | settled at, us (supply, V) | held: err, % | settled after release, us |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.288 | 0.923 | 0.058 | 1.57 | 2.8e-03 | 942 (1.70) | 0.050 | 0.85 |
| tt_27 | 2.129 | 1.011 | 0.038 | 1.25 | 1.1e-03 | 900 (1.62) | 0.030 | 0.72 |
| tt_125 | 3.831 | 1.076 | 0.017 | 1.09 | 4.6e-04 | 834 (1.50) | 0.016 | 0.56 |
| ss_m40 | 1.234 | 0.885 | 0.067 | 1.58 | 3.1e-03 | 948 (1.71) | 0.058 | 0.85 |
| ss_27 | 2.075 | 0.985 | 0.040 | 1.35 | 1.1e-03 | 906 (1.63) | 0.034 | 0.71 |
| ss_125 | 3.758 | 1.055 | 0.017 | 1.07 | 5.3e-04 | 840 (1.51) | 0.016 | 0.56 |
| ff_m40 | 1.340 | 0.960 | 0.052 | 1.52 | 2.6e-03 | 937 (1.69) | 0.042 | 0.88 |
| ff_27 | 2.184 | 1.037 | 0.037 | 0.94 | 1.1e-03 | 894 (1.61) | 0.026 | 0.74 |
| ff_125 | 3.922 | 1.101 | 0.016 | 1.19 | 2.6e-04 | 827 (1.49) | 0.014 | 0.57 |
| sf_m40 | 1.230 | 0.882 | 0.069 | 1.52 | 3.0e-03 | 948 (1.71) | 0.057 | 0.82 |
| sf_27 | 2.074 | 0.984 | 0.036 | 1.33 | 1.0e-03 | 904 (1.63) | 0.032 | 0.68 |
| sf_125 | 3.756 | 1.055 | 0.015 | 1.13 | 3.9e-04 | 837 (1.51) | 0.015 | 0.53 |
| fs_m40 | 1.341 | 0.962 | 0.136 | 1.75 | 2.6e-03 | 943 (1.70) | 0.041 | 0.93 |
| fs_27 | 2.189 | 1.039 | 0.036 | 1.17 | 1.2e-03 | 901 (1.62) | 0.027 | 0.78 |
| fs_125 | 3.967 | 1.114 | 0.016 | 1.17 | 3.0e-04 | 834 (1.50) | 0.014 | 0.59 |
| ss_m40_rchigh | 1.070 | 0.889 | 0.070 | 1.64 | 3.6e-03 | 947 (1.70) | 0.061 | 0.91 |
| ff_125_rclow | 4.501 | 1.095 | 0.014 | 1.14 | 2.9e-04 | 829 (1.49) | 0.014 | 0.52 |

On the extracted layout the core is within 5 % at most 1.75 us after the start of a 1 us ramp and 0.93 us after release (both at fs -40 C), and from then on within 0.14 %. In the 1 ms ramp it follows the supply and is within 5 % once the supply passes 1.49 V to 1.51 V at 125 C and 1.69 V to 1.71 V at -40 C. The worst errors are 0.136 % for the 1 us ramp (fs -40 C), 0.0036 % for the 1 ms ramp and 0.061 % for the held case (both ss_m40_rchigh). The start-up draws at most 2.2 nA (fs 125 C).

The schematic has the same margin now. `signoff sim signoff/miller_ota.toml startup ptat --schematic -j 3 --out build/sim_schematic` at commit e2c52bf passes every start-up row at the 17 corners with the resistor's coefficient. The worst errors are 0.101 % for the 1 us ramp, 0.0042 % for the 1 ms ramp and 0.075 % for the held case, all at ss_m40_rchigh, where the running current is 1.070 uA. The held case settles at most 0.76 us after release (fs -40 C), and the start-up draws at most 0.74 nA (fs 125 C).

## Open points

- The primitive cells and the cell `ota_bias` pass DRC, LVS and extraction in `signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec -j 3` at commit e2c52bf (30 of 30 cells each).
- `ota_bias_load` holds `tail` and `out` at fixed levels during the ramps as well. Until the supply passes 1.35 V, M5's drain stands above its source and well, which a real OTA's tail does not do.
- The drawn cell takes 12250 um2, three times the 4072 um2 of its primitives, because the two rows are as long as the 116-finger mirror. It now holds M5 and M7, but it is still far over the 2500 um2 of the bias cell in the area row of the colmatch architecture, section Budgets at tt 27 C.
- PULL overdrives the family for about 0.1 us after a held core is released. At sf -40 C on the schematic the core reaches 16.8 uA, so M5 and M7 together carry about 27 times that for a moment, which the OTA's supply will see.
- Mismatch is not simulated in the cell. The family unit has 16 um2 of gate a branch, and its offset moves V(R) directly.
- The core current with the coefficient reaches 4.50 uA at ff 125 C with R low, over the 4 uA of the stretch rows, and the OTA's supply current scales with it.
- `make ota_bias` runs `make sizing` first, whose design point must set `tail_voltage`.

## History of the start-up

The present start-up is the fourth design. The runs of the first two were made on exports of the named commits with `make cells ota_bias`, then `signoff sim signoff/miller_ota.toml startup -j 2` on the extracted layout and the same with `--schematic`. The bench of that time loaded `vbp` with 124 fingers of 1 x 1 um, and R had no temperature coefficient.

- The first design (up to commit 9ea627e) copied about 1/120 of the core current into `sense` through two long lvt pfets in series (COPY1, COPY2). DEFAULT and INJECT were 8 um long, and INJECT, an nfet, pulled `vbp` to `vss`. It passed every case on the schematic. On the extracted layout the 1 us ramp at sf -40 C ended 54 % off, because the core entered the 5 % band only at 3.41 us, and the core stayed dead after the 1 ms ramp at ff -40 C. Its sf -40 C figures are those of the late trace that the detector's test reads.
- The second design (commit b7423a5) dropped COPY, shortened DEFAULT and INJECT to 1 um and added a latch (HOLD, HOLD_OFF, HOLD_ON) that kept `sense` up while the core crept up with a slow ramp. INJECT still pulled `vbp` to `vss`. It passed every case on the extracted layout, but on the schematic the core stayed dead after the 1 ms ramp at ss -40 C, sf -40 C and ss_m40_rchigh.
- The third design (commit ec63d37) drove the gate line from `vdd` through INJECT and left `vbp` to the mirror, because an INJECT that pulled `vbp` down pulled the sources of DEFAULT and HOLD down with it. It carried the bench's 1 um load but not the family mirror (see Start-up).
- The fourth design (commit 5f32cff) is the one described above. It adds PULL, which discharges `vbp` while `sense` is up, and keeps INJECT on the gate line.
