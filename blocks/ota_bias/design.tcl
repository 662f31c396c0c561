namespace eval ota_bias {
    # CORE
    # The mirror unit is the one of the OTA's M5 and M7, so vbp copies the
    # core current into them.
    variable mirror {-device pfet_01v8_lvt -w 1 -l 1 -ratio {1 1}}

    # Weak inversion at 2 uA; lvt for the body effect of sources at VEB
    variable pair {-device nfet_01v8_lvt -w 5 -l 2 -fingers 4 -split 1}

    # 26.99 kOhm, so UT ln 8 / R is about 2 uA at tt 27 C
    variable resistor {-width 1.41 -length 4.375 -segments 4}

    variable pnp {-device pnp_05v5_W3p40L3p40}

    # START-UP
    # Pulls the sense node up to vbp while the nfet gate line is low
    variable startup_default {-device pfet_01v8 -w 0.42 -l 1 -fingers 2 -well vdd}

    # The hold device and the pull-up of its gate. The hold keeps sense up
    # until SENSE and FOOT take it down, so the start-up stays on while the
    # core creeps up with a slow supply ramp.
    variable startup_hold {-device pfet_01v8 -w 0.42 -l 8 -fingers 2 -well vdd}

    # The sense device and the diode under it
    variable startup_sense {-device nfet_01v8_lvt -w 2 -l 1 -fingers 4}

    # The injector and the pull-down of the hold's gate
    variable startup_injector {-device nfet_01v8 -w 0.42 -l 1 -fingers 2}
}
