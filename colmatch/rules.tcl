# SKY130 rule values in nm, each named by its rule in the SkyWater periphery
# rules. Magic's drawn contacts are the cut itself for licon and mcon, and the
# cut plus its metal1 enclosure for via1, as the sky130A tech file draws them.

namespace eval colmatch::rules {
    variable grid 5                     ;# manufacturing grid

    # POLY
    variable poly_width 150             ;# poly.1a
    variable poly_space 210             ;# poly.2
    variable poly_diff_space 75         ;# poly.4
    variable diff_past_gate 250         ;# poly.7
    variable poly_past_diff 130         ;# poly.8

    # DIFFUSION AND TAP
    variable diff_width 150             ;# difftap.1
    variable diff_space 270             ;# difftap.3
    variable ndiff_nwell_space 340      ;# difftap.9
    variable nwell_over_pdiff 180       ;# difftap.8
    variable nwell_over_ntap 180        ;# difftap.10
    variable ptap_nwell_space 130       ;# difftap.11

    # NWELL
    variable nwell_width 840            ;# nwell.1
    variable nwell_space 1270           ;# nwell.2a

    # LICON
    variable licon_size 170             ;# licon.1
    variable licon_space 170            ;# licon.2
    variable diff_over_licon 40         ;# licon.5a
    variable diff_over_licon_end 60     ;# licon.5c, one direction
    variable tap_over_licon 120         ;# licon.7, one direction
    variable poly_over_licon 50         ;# licon.8
    variable poly_over_licon_end 80     ;# licon.8a, one direction
    variable licon_gate_space 55        ;# licon.11
    variable polycon_diff_space 190     ;# licon.14
    variable polycon_pdiff_space 235    ;# licon.9 with psdm.5a

    # NPC
    # Magic writes NPC as every poly contact grown by licon.15, then grows and
    # shrinks it by 130 nm, which closes gaps of up to 260 nm and no wider.
    variable npc_over_licon 100         ;# licon.15
    variable npc_space 270              ;# npc.2
    variable npc_merge 260              ;# sky130A.tech cifoutput, NPC grow 130 shrink 130

    # LI
    variable li_width 170               ;# li.1
    variable li_space 170               ;# li.3
    variable li_over_licon_end 80       ;# li.5, one direction
    variable li_min_area 56100          ;# li.6, nm2

    # MCON
    variable mcon_size 170              ;# ct.1
    variable mcon_space 190             ;# ct.2
    variable m1_over_mcon 30            ;# m1.4
    variable m1_over_mcon_end 60        ;# m1.5, one direction

    # METAL1
    variable m1_width 140               ;# m1.1
    variable m1_space 140               ;# m1.2
    variable m1_min_area 83000          ;# m1.6, nm2

    # VIA1 (drawn as cut plus the via.4a enclosure)
    variable via1_size 260              ;# via.1a plus 2 via.4a
    variable via1_space 60              ;# via.2 less 2 via.4a
    variable m1_over_via1_end 30        ;# via.5a less via.4a, one direction
    variable m2_over_via1_end 30        ;# m2.5 less m2.4, one direction

    # METAL2
    variable m2_width 140               ;# m2.1
    variable m2_space 140               ;# m2.2
    variable m2_min_area 67600          ;# m2.6, nm2

    # VIA2 AND METAL3 (via2 drawn as cut plus enclosure)
    variable via2_size 280              ;# via2.1a plus 2 via2.4
    variable m2_over_via2_end 45        ;# via2.4a less via2.4, one direction
    variable m3_over_via2 25            ;# met3.4
    variable m3_width 300               ;# met3.1
    variable m3_space 300               ;# met3.2
    variable m3_min_area 240000         ;# met3.6, nm2
    variable m3_over_via3_end 30        ;# via3.4a less via3.4, one direction
    variable m4_width 300               ;# met4.1
    variable m4_over_via3 5             ;# met4.3 less via3.4

    # POLY RESISTOR
    # A head is Magic's xpc, in which Magic cuts 0.19 x 2.0 um licon slots
    # at least 0.08 um inside the head's edges.
    variable res_widths {350 690 1410 2850 5730}   ;# res_xhigh_po_0p35 to _5p73
    variable res_head_length 2160       ;# licon.1c plus 2 li.5
    variable res_space 350              ;# licon.2c less the 0.08 um slot inset of both heads
    variable res_diff_space 480         ;# poly.9
    variable res_length_extra 160       ;# Magic extracts l as the drawn body plus 0.16 um
    variable res_length_min 350         ;# poly.1a as Magic applies it to uhrpoly, along the body too
    variable res_length_max 50000       ;# longest body that colmatch draws
    variable res_segments_max 16

    # METAL4, METAL5 AND THEIR VIAS (drawn as cut plus enclosure)
    variable m4_space 300               ;# met4.2
    variable m4_wide 3000               ;# met4.5b holds for metal4 wider than this
    variable m4_wide_space 400          ;# met4.5b
    variable via3_size 320              ;# via3.1 plus 2 via3.4
    variable via4_size 1180             ;# via4.1 plus 2 via4.4
    variable via4_space 420             ;# via4.2 less 2 via4.4
    variable m5_width 1600              ;# met5.1
    variable m5_space 1600              ;# met5.2
    variable m5_over_via4 120           ;# met5.3 less via4.4

    # MIM (Magic's mimcc is the via3 cut plus its via3.4 enclosure)
    variable mim_width 1000             ;# capm.1
    variable mim_space 840              ;# capm.2a
    variable m3_over_mim 140            ;# capm.3
    variable mim_over_mimcc 80          ;# capm.4 less via3.4
    variable mimcc_size 320             ;# via3.1 plus 2 via3.4
    variable m4_over_mimcc 5            ;# met4.3 less via3.4, on every side as the KLayout deck wants
    variable mim_unit_max 20000
    variable mim_rows_max 6
    variable mim_columns_max 6

    # PNP
    # Magic tells the two fixed pnp_05v5 sizes apart by emitter area. In its
    # GDS it writes the pnp well type as NWELL under PNPID, the pnp grown by
    # 0.4 um, and it reads pnp back as NWELL inside PNPID.
    variable pnp_emitters {pnp_05v5_W3p40L3p40 3400 pnp_05v5_W0p68L0p68 680}
    variable pnp_mark_grow 400          ;# PNPID in Magic's GDS output

    # LATCH-UP
    variable tap_distance 15000         ;# LU.2 and LU.3, diffusion to the nearest tap
}

# ARRAY ENGINE
# Drawn sizes of the transistor arrays and of the block risers that land on
# them. A value that no rule holds tight gives the rule it keeps clear of.
namespace eval colmatch::rules {
    variable rail_width 290             ;# metal1 rail over an mcon, ct.1 plus 2 m1.5
    variable rail_pitch 430             ;# rail_width plus m1.2
    variable rail_offset 450            ;# diffusion edge to the first rail centre, one rail_pitch past the column li (li.5 less licon.5c)
    variable bar_width 330              ;# poly bar under a poly contact, licon.1 plus 2 licon.8a
    variable bar_pitch 550              ;# bottom gate bar to dummy bar, bar_width plus poly.2 (540) rounded up
    variable bar_end 100                ;# dummy bar past the outer dummy gates, over licon.8a
    variable bar_contact_overhang 10    ;# a dummy gate's contacts may stand this far past it, so that one fits on a gate of poly.1a
    variable vertical_width 300         ;# metal2 vertical, a via1 with 20 to each side
    variable vertical_space 300         ;# array edge to the first vertical, a clearance that no rule sets
    variable via1_overhang 40           ;# metal1 and metal2 past a via1 along the line, over via.5a and m2.5
    variable riser_pitch 700            ;# a block's metal4 riser of 400 plus met4.2; clears the 380 metal3 pads by met3.2
    variable ring_space 400             ;# array and verticals to the ring's inner edge, over difftap.3, poly.5 and m1.2
    variable ring_overlap 200           ;# body lines end this far inside the ring, over its contact strip
}

# DEVICE MODELS
# Smallest finger of each model's bins in the kit's combined models, and the
# largest sizes that colmatch draws.
namespace eval colmatch::rules {
    variable models {
        nfet_01v8     {type n lvt 0 wmin 420 lmin 150}
        nfet_01v8_lvt {type n lvt 1 wmin 420 lmin 150}
        pfet_01v8     {type p lvt 0 wmin 420 lmin 150}
        pfet_01v8_lvt {type p lvt 1 wmin 420 lmin 350}
    }
    variable wmax 10000
    variable lmax 8000
    variable fingers_max 16             ;# pair, per half in each row
    variable fet_fingers_max 32
    variable mirror_units_max 32        ;# two-finger units in each row
    variable dummies_max 4
}
