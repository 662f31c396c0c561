# DRC sweep of the array engine

We draw one fet of two fingers and two dummies at every gate length on the 5 nm grid from the model's minimum to 8 um, 1 um wide, and at every finger width from the model's minimum to 10 um by 35 nm (10 um included), 1 um long, for nfet_01v8 and pfet_01v8_lvt. Every cell is signed off by `signoff run --only drc`, which runs the kit's KLayout deck and Magic's full rules. The sweep is `tclsh scripts/drc_sweep.tcl` and runs outside CI.

The figures below are from `tclsh scripts/drc_sweep.tcl -jobs 4` on commit 8ccc11b, whose 3652 cells a second drawing at commit 63f047a gave again unchanged. The column before the mend is the same sweep drawn by commit 8f64442 (`-package` on a checkout of it).

| Sweep | Range | Cells | DRC clean | Failed | NPC joined | Failed before the mend |
|---|---|---|---|---|---|---|
| nfet_01v8 length | 0.15 to 8 um | 1571 | 1571 | 0 | 22 | 22 |
| nfet_01v8 width | 0.42 to 10 um | 275 | 275 | 0 | 0 | 0 |
| pfet_01v8_lvt length | 0.35 to 8 um | 1531 | 1531 | 0 | 22 | 22 |
| pfet_01v8_lvt width | 0.42 to 10 um | 275 | 275 | 0 | 0 | 0 |

"NPC joined" counts the cells in which the array engine ran a poly contact on across a gap of the dummy bar, because Magic would otherwise have written two NPC shapes there closer than npc.2 (0.27 um).

The cells with a joined contact are exactly the cells that failed before the mend.

## Cause of the npc.2 errors

Magic writes NPC as every poly contact grown by 0.1 um (licon.15), then grows and shrinks the result by 0.13 um, which closes gaps of up to 0.26 um and no wider. The contacts of each dummy gate are centred on the gate, so the gap between the contacts of two neighbouring dummy gates on the dummy bar is l + 0.47 um less a whole number of 0.36 um contact pitches. A gap of 0.465 um leaves their NPC 0.265 um apart, too wide for Magic's merge and under npc.2, and on the 5 nm grid it is the only such gap. So the errors came at l = n 0.36 um - 0.005 um, once in every contact pitch, in every cell with two or more dummies at a row end. The contacts of neighbouring unit bars on a gate level stand 0.38 um apart plus a leftover of 2 l + 0.37 um less whole pitches, which is a multiple of 0.01 um and never leaves the 0.265 um NPC space. The array engine now runs the poly contact on across such a gap of the dummy bar, so that Magic writes one NPC shape there, and refuses a cell in which separate gate bars would leave it.

## Failing cells

No cell fails.

## Before the mend

| Cell | Rules |
|---|---|
| `cm_fet_nfet_w1_l0p355_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l0p715_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l1p075_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l1p435_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l1p795_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l2p155_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l2p515_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l2p875_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l3p235_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l3p595_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l3p955_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l4p315_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l4p675_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l5p035_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l5p395_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l5p755_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l6p115_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l6p475_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l6p835_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l7p195_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l7p555_f2_d2` | npc.2 |
| `cm_fet_nfet_w1_l7p915_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l0p355_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l0p715_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l1p075_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l1p435_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l1p795_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l2p155_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l2p515_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l2p875_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l3p235_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l3p595_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l3p955_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l4p315_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l4p675_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l5p035_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l5p395_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l5p755_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l6p115_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l6p475_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l6p835_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l7p195_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l7p555_f2_d2` | npc.2 |
| `cm_fet_pfetlvt_w1_l7p915_f2_d2` | npc.2 |

