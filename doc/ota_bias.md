# PTAT bias cell of the Miller OTA

The bias cell `ota_bias` sets the current of the Miller OTA. Its core is a self-biased loop of two branches with I = UT ln 8 / R, about 2 uA a branch at tt 27 C. The core's lvt pfet gate is the port `vbp`, which drives M5 and M7 of the OTA directly, as the colmatch architecture asks in its section Bias cell and as finding 1 of the design review of the architecture requires. A start-up branch injects current while the core is off and draws under 0.1 uA once it runs. The layout places the primitives in two rows around one routing channel (5616 um2).

| Port | Use |
|---|---|
| `vdd` | supply, 1.8 V |
| `vss` | ground and substrate: PNP bases and collectors, nfet bodies, resistor substrate |
| `vbp` | gate of the core's pfet mirror, for M5 and M7 |

## Circuit

A pfet_01v8_lvt 1:1 mirror sits on top. Its diode (`vbp`) carries the branch with R: the nfet MA of the split-source pair has its source on the top of R (`top`), and R stands on the eight PNPs (`e8`). The mirror's output feeds the other branch (`gate`), where the nfet MB is diode-connected and stands on the single PNP (`e1`). Both nfets share the gate line `gate`. With equal currents the two sources sit at equal voltages, so the body effect of MA and MB cancels and V(R) = VEB1 - VEB8 = UT ln 8.

The start-up is a latch of seven devices around the node `sense` and the latch line `latch`. DEFAULT, a pfet_01v8 with its source on `vbp`, its gate on `gate` and its well on `vdd`, pulls `sense` up while the gate line is low. Once `sense` is up, LATCH_DOWN pulls `latch` low, and HOLD, a long pfet_01v8 from `vbp` with its gate on `latch`, keeps `sense` up after DEFAULT has turned off. INJECT, a pfet_01v8 from `vdd` with its gate on `latch`, drives the gate line while `latch` is low. SENSE, an lvt nfet on the gate line, pulls `sense` down through FOOT, an lvt nfet diode, once the gate line has passed about two thresholds; LATCH_UP, a long pfet, then pulls `latch` back to `vdd`, which turns HOLD and INJECT off. In the running state `latch` sits at `vdd`, so neither HOLD nor INJECT conducts, and the start-up draws only the leakage of DEFAULT and INJECT.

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

The design choices live in `blocks/ota_bias/design.tcl`, and `blocks/ota_bias/ota_bias.tcl` writes `build/spice/ota_bias.spice` from them and, in Magic, draws every primitive. `make ota_bias` runs it and builds the primitives' layouts.

## Sizes

The mirror unit is the one of the OTA's M5 and M7 mirror (`cm_mirror_pfetlvt_w1_l1_r1x6x25_d1`), so the core current is copied into them by unit count. R is the 27 kOhm array, which gives 2.05 uA at tt 27 C. The PNPs are the kit's 3.4 um device.

The pair is what sets the headroom. MB's source sits at VEB1, up to 0.81 V at -40 C, with its body on the substrate, so a plain nfet_01v8 needs about 0.15 V more VGS than the lvt device. We tried it: branch B then keeps only 0.23 V of drain voltage on the mirror output at fs -40 C. The lvt pair at W/L 20 runs in weak inversion, with VGS of MB between 0.43 V and 0.62 V. A length of 4 um or 8 um instead of 2 um moved V(R) by at most 1.3 % at the six corners of our own runs, against the mirror's share described under Currents, so we kept 2 um, which holds the pair to 80 um2 of gate a half.

The start-up replaces a first one that passed on the schematic and failed on the extracted layout. That one copied 1/120 of the core current into `sense` through two long lvt pfets (COPY1, COPY2), had 8 um DEFAULT and INJECT devices, and its INJECT pulled `vbp` to `vss`. In a run of our own at ff -40 C on the layout of the failing sign-off run, the 1 us ramp went wrong in three steps. About 70 fF of wiring ties `vbp` to nodes that stay low during the ramp, so the mirror's diode had to carry that charge and `vbp` lagged the supply by 0.34 V instead of 0.19 V; DEFAULT, near its threshold at -40 C with its source 0.3 V below its well, then gave 1.5 nA a finger instead of 109 nA, `sense` rose to 0.66 V instead of 0.98 V, and INJECT drew at most 83 nA a finger instead of 1.3 uA. SENSE then released `sense` when the gate line reached 0.97 V, while the core carried 0.10 uA that mostly charged its own nodes, and the core needed until about 5.5 us to run by itself. COPY did not help, since COPY2's well was on the node between the two COPYs, which COPY1 charged with a few nA. Taking the wiring capacitance out of an extracted netlist restored a schematic-like start (1.1 us), while taking out only the drain areas did not. The 1 ms ramp failed in another way (a run of our own on an extracted netlist): the core crept up with the supply at under 1 nA, which lifted the gate line to 0.92 V, so DEFAULT never had the voltage to fire and `sense` stayed under 0.34 V; the core started by itself only 50 us after the ramp.

Shorter DEFAULT and INJECT devices without COPY, and then a latch around the same INJECT, passed the extracted layout but failed the 1 ms ramp at ss, sf and ss_m40_rchigh -40 C on the schematic; the latch failed at tt -40 C as well on the extracted netlist without its wiring capacitance. There the start-up fires at a supply of 0.6 V to 0.8 V, where no device has strength, INJECT pulls `vbp` and with it the sources of DEFAULT and HOLD down, and the start-up lets go before the supply can carry the core. Hence INJECT now drives the gate line from `vdd` and leaves `vbp` to the mirror. The latch lets go only when the gate line has passed SENSE and FOOT: in the 1 us ramp between 0.77 us and 1.05 us, with the core at 0.17 to 1.77 times its running current, and in the 1 ms ramp at a supply of 0.90 V to 1.18 V (the highest at -40 C), with the core at 0.08 % to 37 % of its running current and the gate line within 0.2 V of the supply, after which the core follows the supply (runs of our own on the extracted layout). Without HOLD the start-up still passes the three cases of the bench, but on the extracted netlist without its wiring capacitance a 10 ms ramp at sf -40 C then leaves the core dead; with HOLD every corner passes it. SENSE and FOOT have 8 um of width each, so that they overpower HOLD at 125 C, where the running gate line is lowest (0.95 V to 1.03 V); they still do with HOLD twenty times as strong.

## Headroom

Both branches add their drops to the 1.8 V supply. For branch A (the diode side) they are the mirror's VSG, MA's VDS, V(R) and VEB8; for branch B the mirror output's VSD, MB's VGS and VEB1. A device's saturation voltage is the larger of the model's vdsat and 4 UT, where the weak-inversion factor 1 - exp(-VDS/UT) reaches 98 %. "Left" is the drain voltage above saturation of MA (branch A) and of the mirror output (branch B). The table comes from `tclsh benches/study/headroom.tcl` on the present netlist, one run a corner in `build/run/study/headroom`; against the first start-up no figure moved by more than 1 mV. Every branch keeps at least 0.165 V, against the 0.1 V we require.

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

All values are in volts. The architecture's estimate of 1.88 V for branch B at ss -40 C assumed a narrow nfet with VGS 0.82 V; the wide lvt pair needs 0.60 V there.

## Currents

The `ptat` bench measures the branch currents with units of the mirror whose drains are held at the diode's and at the output's drain voltage, and the current through R with a copy of the array held at the core's R voltage. Its start-up figure is the cell's supply current less the output branch and the current through R, which leaves the leakage of the start-up. The figures below come from the sign-off run `signoff run signoff/miller_ota.toml --only spec` on the extracted layout, one `ptat` run a corner.

| Corner | Core (diode branch), uA | Branch on e1, uA | Through R, uA | Branch ratio | V(R), mV | UT ln 8, mV | V(R) / UT ln 8 | I R / UT ln 8 | Start-up branch, nA |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.391 | 1.316 | 1.391 | 0.946 | 37.52 | 41.78 | 0.898 | 0.898 | 0.037 |
| tt_27 | 2.048 | 2.064 | 2.048 | 1.008 | 55.25 | 53.78 | 1.027 | 1.027 | 0.037 |
| tt_125 | 3.014 | 3.230 | 3.013 | 1.071 | 81.01 | 71.35 | 1.135 | 1.136 | 1.7 |
| ss_m40 | 1.301 | 1.194 | 1.301 | 0.918 | 35.08 | 41.78 | 0.840 | 0.840 | 0.036 |
| ss_27 | 1.969 | 1.943 | 1.969 | 0.987 | 53.11 | 53.78 | 0.988 | 0.988 | 0.036 |
| ss_125 | 2.922 | 3.064 | 2.921 | 1.049 | 78.53 | 71.35 | 1.101 | 1.101 | 1.5 |
| ff_m40 | 1.477 | 1.436 | 1.477 | 0.972 | 39.83 | 41.78 | 0.953 | 0.953 | 0.038 |
| ff_27 | 2.128 | 2.192 | 2.128 | 1.030 | 57.42 | 53.78 | 1.068 | 1.068 | 0.039 |
| ff_125 | 3.146 | 3.488 | 3.142 | 1.109 | 84.50 | 71.35 | 1.184 | 1.185 | 3.4 |
| sf_m40 | 1.295 | 1.188 | 1.295 | 0.917 | 34.90 | 41.78 | 0.835 | 0.835 | 0.036 |
| sf_27 | 1.966 | 1.940 | 1.966 | 0.987 | 53.04 | 53.78 | 0.986 | 0.986 | 0.037 |
| sf_125 | 2.916 | 3.053 | 2.915 | 1.047 | 78.38 | 71.35 | 1.099 | 1.099 | 1.6 |
| fs_m40 | 1.481 | 1.440 | 1.481 | 0.972 | 39.94 | 41.78 | 0.956 | 0.956 | 0.038 |
| fs_27 | 2.141 | 2.215 | 2.141 | 1.035 | 57.75 | 53.78 | 1.074 | 1.074 | 0.038 |
| fs_125 | 3.238 | 3.704 | 3.233 | 1.144 | 86.92 | 71.35 | 1.218 | 1.220 | 5.3 |
| ss_m40_rchigh | 1.138 | 1.045 | 1.138 | 0.918 | 35.28 | 41.78 | 0.844 | 0.844 | 0.036 |
| ff_125_rclow | 3.658 | 4.019 | 3.656 | 1.099 | 83.59 | 71.35 | 1.172 | 1.172 | 2.6 |

The core follows UT ln 8 / R within -16 % and +22 %, and the error grows with temperature. Most of it is the mirror. Its output sits on the gate line, whose voltage falls with temperature by about 2.5 mV/K while the diode's VSG falls by about 1.2 mV/K, so the output's VSD is 0.1 V to 0.3 V below the diode's at -40 C and up to 0.48 V above it at 125 C. The lvt pfet at 1 um in weak inversion changes its current by 0.2 to 0.3 per volt of VSD, so the branch ratio runs from 0.92 to 1.14. The unequal currents reach V(R) twice, through the PNPs (UT ln of the ratio) and through the pair (n UT ln of it). The PNPs' own part, VEB1 - VEB8 less UT ln of 8 times the ratio, is 1.0 % to 1.8 % of UT ln 8. A 2 um mirror unit halves the mirror's share: in a run of our own with both the core's and the bench's units at 2 um, the branch ratio ran from 0.958 to 1.036 and I R / UT ln 8 from 0.864 to 1.097 (with the first start-up). That length belongs to the OTA's mirror family, so we leave it to the OTA's design.

These currents are those of the signed-off simulation, in which R has no temperature coefficient. The note "Temperature coefficient of res_xhigh_po in the bias cell" gives the currents with it: 1.20 uA at tt -40 C, 2.06 uA at tt 27 C and 3.79 uA at tt 125 C, 0.98 uA at ss -40 C with R high and 4.51 uA at ff 125 C with R low.

## Start-up

The `startup` bench loads `vbp` with 124 fingers of the mirror unit, as M5 and M7 will (6 + 25 units), and measures the core current with one unit whose drain is held at `vbp`. Its reference is the running state of the same corner, found by an operating point before the transients and held to UT ln 8 / R: R is measured on a copy of the array at 2 uA. The three cases are a supply ramp from 0 V in 1 us, a ramp in 1 ms, and a core held off (`vbp` switched to the supply and the gate line to `vss`) with the supply up, released at 2 us. Each case is judged by the largest departure from the reference from 2 us after the ramp or the release to the end of its run (err), and its settling time is the last time the current is more than 5 % off. Our rows require err at most 5 % in every case, the running current at least 1 uA and I R / UT ln 8 between 0.8 and 1.25, at every corner. A core that never starts fails the first three rows by 100 %, and a dead operating point fails the last two.

The figures come from the same sign-off run on the extracted layout, one `startup` and one `ptat` run a corner; the last column is the `startup_current` row. The settling times of both ramps are counted from the start of the ramp, with the supply at that moment beside the 1 ms one.

| Corner | Running, uA | I R / UT ln 8 | 1 us ramp: err, % | settled at, us | 1 ms ramp: err, % | settled at, us (supply, V) | held: err, % | settled after release, us | start-up draw, nA |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 1.391 | 0.898 | 0.068 | 1.22 | 3.1e-03 | 958 (1.73) | 0.075 | 0.39 | 0.037 |
| tt_27 | 2.048 | 1.027 | 0.041 | 1.12 | 1.6e-03 | 925 (1.67) | 0.045 | 0.31 | 0.037 |
| tt_125 | 3.014 | 1.136 | 0.027 | 1.03 | 4.7e-04 | 871 (1.57) | 0.030 | 0.26 | 1.7 |
| ss_m40 | 1.301 | 0.840 | 0.083 | 1.27 | 3.7e-03 | 963 (1.73) | 0.091 | 0.44 | 0.036 |
| ss_27 | 1.969 | 0.988 | 0.047 | 1.15 | 1.7e-03 | 931 (1.68) | 0.051 | 0.34 | 0.036 |
| ss_125 | 2.922 | 1.101 | 0.030 | 1.05 | 7.8e-04 | 879 (1.58) | 0.034 | 0.28 | 1.5 |
| ff_m40 | 1.477 | 0.953 | 0.057 | 1.19 | 2.7e-03 | 953 (1.72) | 0.062 | 0.36 | 0.038 |
| ff_27 | 2.128 | 1.068 | 0.037 | 1.09 | 1.4e-03 | 919 (1.65) | 0.040 | 0.29 | 0.039 |
| ff_125 | 3.146 | 1.185 | 0.020 | 0.97 | 3.2e-04 | 862 (1.55) | 0.022 | 0.24 | 3.4 |
| sf_m40 | 1.295 | 0.836 | 0.084 | 1.25 | 3.8e-03 | 963 (1.73) | 0.092 | 0.41 | 0.036 |
| sf_27 | 1.966 | 0.986 | 0.047 | 1.12 | 1.8e-03 | 930 (1.67) | 0.052 | 0.31 | 0.037 |
| sf_125 | 2.916 | 1.099 | 0.031 | 1.03 | 7.1e-04 | 878 (1.58) | 0.034 | 0.25 | 1.6 |
| fs_m40 | 1.481 | 0.956 | 0.057 | 1.22 | 2.6e-03 | 957 (1.72) | 0.062 | 0.39 | 0.038 |
| fs_27 | 2.141 | 1.074 | 0.036 | 1.12 | 1.3e-03 | 922 (1.66) | 0.039 | 0.32 | 0.038 |
| fs_125 | 3.238 | 1.220 | 0.014 | 1.06 | 3.0e-04 | 863 (1.55) | 0.016 | 0.26 | 5.3 |
| ss_m40_rchigh | 1.138 | 0.845 | 0.094 | 1.29 | 4.1e-03 | 963 (1.73) | 0.103 | 0.46 | 0.036 |
| ff_125_rclow | 3.658 | 1.172 | 0.019 | 0.97 | 1.1e-04 | 861 (1.55) | 0.021 | 0.23 | 2.6 |

The core is within 5 % of its running current at most 1.29 us after the start of a 1 us ramp and 0.46 us after release, and from then on within 0.11 %; that last tenth of a percent fades over some microseconds. In the 1 ms ramp it follows the supply and is within 5 % once the supply passes 1.55 V at 125 C and 1.73 V at -40 C, which agrees with finding 10 of the design review of the architecture. The start-up draws at most 5.3 nA (fs 125 C). Without the start-up branch the same bench, in a run of our own on the schematic, fails 16 of the 17 corners: the held case stays dead everywhere but fs 125 C, and at -40 C the core is still dead 2 us after either ramp.

We also ran the bench, outside sign-off, on the extracted netlist with its wiring capacitance scaled. With none of it, with half, twice, four times and six times as much, every start-up row holds at every corner; at six times the slowest case, ss_m40_rchigh, settles 2.06 us after the start of the 1 us ramp and 1.30 us after release, with err at most 0.21 %. The rows also hold on the schematic at every corner. On the extracted netlist they hold with HOLD at twenty times its strength, and without the wiring capacitance with HOLD at a quarter of it; a 10 ms ramp, with and without the wiring capacitance, ends at most 4.4e-04 % off.

The start-up detector `ota_bias::startup` in `blocks/ota_bias/startup.tcl` computes err and the settling time from a trace that ngspice's `wrdata` wrote, in the same way as the deck. Its test reads a trace recorded from the 1 us ramp at tt 27 C and finds the deck's settling time; the same trace passes 4.9 % off either way, and fails 5.1 % and 6 % off either way, as do a recorded dead core, a missing, empty or garbled trace and a trace that ends before the judging time. A second recorded trace, the first start-up's 1 us ramp at sf -40 C on the extracted layout, enters the band only at 3.41 us and ends 1.1 % off: it fails by 54 %, as the deck found, although its end would pass.

## Open points

- The start-up's primitive cells and the cell `ota_bias` pass DRC and LVS in `signoff run signoff/miller_ota.toml --only drc,lvs` (29 of 29 cells each).
- Mismatch is not simulated. The mirror unit has 4 um2 of gate a branch in weak inversion, and its offset moves V(R) directly; the OTA's M5 and M7 copy through the same small unit.
- The core current's departure from UT ln 8 / R (-16 % to +22 %) is mostly the 1 um mirror unit's drain-voltage dependence; the stretch rows `ptat_mirror`, `ptat_vr` and `ptat_ratio` show it.
- The primitives take 2303 um2 before wiring and the drawn cell 5616 um2 (sign-off's area figures of the drc run), against 2500 um2 for the bias cell in the area row of the colmatch architecture, section Budgets at tt 27 C. The start-up takes 597 um2 of the primitives, HOLD and LATCH_UP 167 um2 each, and the pair 746 um2.
- The benches name the resistor array and the mirror unit of `design.tcl`; a change of either there must be carried into `benches/startup.sp`, `benches/ptat.sp` and the study decks.

