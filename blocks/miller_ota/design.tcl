namespace eval miller_ota {
    # SPECIFICATION
    # Aims inside the limits. The phase margin and the noise leave room for
    # extraction, and all hold at the worst of the corners below.
    variable cl 2e-12
    variable vdd 1.8
    variable vcm 0.35                   ;# input and output level of every bench
    variable gbw 11e6                   ;# at the speed corner, 10 MHz in the limits
    variable current 140e-6             ;# at the power corner, 150 uA in the limits
    variable phase_margin 65            ;# 60 deg in the limits
    variable noise_100k 27.5e-9         ;# 30 nV/rtHz in the limits
    variable slew 5.1e6                 ;# V/s at the speed corner, 5 V/us stretch row

    # METHOD
    # Cc is grown from CLeff / alpha until the speed corner is at the GBW
    # aim, so the alpha of the point comes out a little lower. The first
    # point aimed at 12 MHz without the resistor's coefficient and ended at
    # 1.86; the same split reaches 11 MHz with it at 1.98.
    variable alpha 2.0                  ;# CLeff / Cc, before Cc is grown to the GBW aim
    variable beta 3.0                   ;# Cc / Cn1 at most, which sets fT6 and L6
    variable gamma 2.2                  ;# fnd / GBW at every stability corner
    variable rz_gm6 3.0                 ;# Rz gm6 at tt 27 C
    variable mirror_pole 3.0            ;# load mirror pole over GBW, at least

    # DEVICES
    # gm/ID at the design corner, read at the table drain voltage vds; widest
    # is the finger the realisation aims under. The second stage's gm/ID
    # holds at the stability corners, and its L comes from fT6.
    variable pair {device pfet_01v8 gm_id 16 l 1 vds 0.9 widest 5}
    variable second {device nfet_01v8 gm_id 16 vds 0.35 widest 5}

    # At the same L and current the lvt load has a sixth of the plain nfet's
    # flicker noise density at 100 kHz in the tables (two fifths at 1 kHz),
    # and its VGS stays within 0.1 V of M6's, which holds the systematic
    # offset. Its thermal noise leads at 100 kHz, but below gm/ID 12 the
    # gain at 125 C falls under 66 dB and the flicker noise at 1 kHz rises.
    # At 14.5 the larger gate area brings the 1 kHz noise under its stretch
    # row, and the mirror pole keeps 3.1 GBW; at 15 it falls under 3.
    variable load {device nfet_01v8_lvt gm_id 14.5 l 2 vds 0.9 widest 2}

    # Unit of the bias mirror family: the core's two pfets, M5 and M7. M7's
    # drain sits 1.45 V below the supply, so with the 1 um unit it carries
    # 16 to 22 % more than its unit count; the 2 um unit holds this to 7 or
    # 8 % at the same W/L, which keeps the core's VSG within 25 mV.
    variable family {device pfet_01v8_lvt w 2 l 2}

    variable cc {rows 2 columns 2}
    variable rz {width 1.41 segments 2}

    # CORNERS
    # The locked corners, every one with the res_xhigh_po body's real
    # temperature coefficient, as the benches apply it
    variable corners {
        tt_m40        {process tt temperature -40 passives nominal coefficient 1}
        tt_27         {process tt temperature 27 passives nominal coefficient 1}
        tt_125        {process tt temperature 125 passives nominal coefficient 1}
        ss_m40        {process ss temperature -40 passives nominal coefficient 1}
        ss_27         {process ss temperature 27 passives nominal coefficient 1}
        ss_125        {process ss temperature 125 passives nominal coefficient 1}
        ff_m40        {process ff temperature -40 passives nominal coefficient 1}
        ff_27         {process ff temperature 27 passives nominal coefficient 1}
        ff_125        {process ff temperature 125 passives nominal coefficient 1}
        sf_m40        {process sf temperature -40 passives nominal coefficient 1}
        sf_27         {process sf temperature 27 passives nominal coefficient 1}
        sf_125        {process sf temperature 125 passives nominal coefficient 1}
        fs_m40        {process fs temperature -40 passives nominal coefficient 1}
        fs_27         {process fs temperature 27 passives nominal coefficient 1}
        fs_125        {process fs temperature 125 passives nominal coefficient 1}
        ss_m40_rchigh {process ss temperature -40 passives high coefficient 1}
        ff_125_rclow  {process ff temperature 125 passives low coefficient 1}
    }
    variable roles {
        design tt_27
        speed {ss_m40_rchigh}
        stability {tt_125 ss_125 ff_125 sf_125 fs_125 ff_125_rclow}
        power {ff_125_rclow}
    }

    # The first design point (commit cec0b97), evaluated at these corners
    # beside the alphas of the note
    variable first_point {
        pair {-device pfet_01v8 -w 4.475 -l 1 -fingers 6}
        load {-device nfet_01v8_lvt -w 1.59 -l 2 -ratio {1 1}}
        second {-device nfet_01v8 -w 4.455 -l 0.25 -fingers 12}
        cc {-unit 11.67 -rows 2 -columns 2}
        rz {-width 1.41 -length 1.01 -segments 2}
        tail_units 9
        second_units 18
    }

    # BIAS
    # Core current over UT ln 8 / R (ptat_ratio) and the e1 branch over the
    # diode branch (mirror_ratio) at every corner, from the ptat bench on the
    # extracted bias cell with the family unit and the resistor's coefficient
    variable bias_runs {
        ptat {command "signoff run signoff/miller_ota.toml --only drc,lvs,pex,spec -j 3" commit e2c52bf
            about "extracted, 2 um family unit, with the coefficient"}
    }
    variable bias_ratios {
        tt_m40        0.923 ptat  0.972 ptat
        tt_27         1.011 ptat  0.999 ptat
        tt_125        1.076 ptat  1.023 ptat
        ss_m40        0.884 ptat  0.959 ptat
        ss_27         0.985 ptat  0.991 ptat
        ss_125        1.055 ptat  1.014 ptat
        ff_m40        0.960 ptat  0.983 ptat
        ff_27         1.037 ptat  1.009 ptat
        ff_125        1.101 ptat  1.038 ptat
        sf_m40        0.882 ptat  0.960 ptat
        sf_27         0.984 ptat  0.991 ptat
        sf_125        1.055 ptat  1.014 ptat
        fs_m40        0.962 ptat  0.982 ptat
        fs_27         1.039 ptat  1.010 ptat
        fs_125        1.114 ptat  1.050 ptat
        ss_m40_rchigh 0.889 ptat  0.959 ptat
        ff_125_rclow  1.095 ptat  1.034 ptat
    }
    variable bias {
        startup 0.1e-6
        area 2455
    }

    # ALLOWANCES
    # Drain junctions per um of W: the kit's cj and cjswg at 0.5 V reverse
    # bias on half of a shared 0.28 um diffusion. The schematic netlists have
    # ad = pd = 0, so only the extracted benches see them.
    # The MiM straps add 6.1 % to Cc (note "Primitive cells", Characterisation).
    # The bottom plate and its dummy ring load the output, where 40 fF is
    # 2 % of CL, rather than node 1, where it would be a third of Cn1.
    variable allowances {
        junction {n 0.32e-15 p 0.22e-15}
        wiring {node1 20e-15 output 30e-15 mirror 10e-15}
        strap 0.061
        bottom output
        routing 1.5
    }
}
