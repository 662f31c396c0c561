namespace eval miller_ota {
    # SPECIFICATION
    variable cl 2e-12
    variable vdd 1.8
    variable vcm 0.35                   ;# input and output level of every bench
    variable gbw 12e6                   ;# at the speed corner, 10 MHz in the limits
    variable current 140e-6             ;# at the power corner, 150 uA in the limits

    # METHOD
    variable alpha 2.0                  ;# CLeff / Cc, before Cc is grown to the GBW limit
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
    # offset.
    variable load {device nfet_01v8_lvt gm_id 12 l 2 vds 0.9 widest 2}

    # Unit of the bias mirror family: the core's two pfets, M5 and M7. M7's
    # drain sits 1.45 V below the supply, so with the 1 um unit it carries
    # 16 to 22 % more than its unit count; the 2 um unit holds this to 7 or
    # 8 % at the same W/L, which keeps the core's VSG within 25 mV.
    variable family {device pfet_01v8_lvt w 2 l 2}

    variable cc {rows 2 columns 2}
    variable rz {width 1.41 segments 2}

    # CORNERS
    # The locked passive corners with the resistor body as ngspice runs it
    # (coefficient 0) and with its real temperature coefficient (1)
    variable corners {
        tt_27            {process tt temperature 27 passives nominal coefficient 1}
        ss_m40_rchigh    {process ss temperature -40 passives high coefficient 0}
        ss_m40_rchigh_tc {process ss temperature -40 passives high coefficient 1}
        ff_125_rclow     {process ff temperature 125 passives low coefficient 0}
        ff_125_rclow_tc  {process ff temperature 125 passives low coefficient 1}
    }
    variable roles {
        design tt_27
        speed {ss_m40_rchigh}
        stability {ff_125_rclow ff_125_rclow_tc}
        power {ff_125_rclow_tc}
    }

    # BIAS
    # Core current over UT ln 8 / R and the e1 branch over the diode branch,
    # from the notes "PTAT bias cell of the Miller OTA" (Currents) and
    # "Temperature coefficient of res_xhigh_po in the bias cell" (Results),
    # both for the 1 um unit. The first note gives 0.864 to 1.097 for the
    # 2 um unit over all corners, so the 1 um figures err on the safe side
    # for GBW cold and for current hot.
    variable bias {
        core_ratio {tt_27 1.027 ss_m40_rchigh 0.845 ss_m40_rchigh_tc 0.852 ff_125_rclow 1.172 ff_125_rclow_tc 1.154}
        branch_ratio {tt_27 1.008 ss_m40_rchigh 0.918 ss_m40_rchigh_tc 0.918 ff_125_rclow 1.099 ff_125_rclow_tc 1.099}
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
