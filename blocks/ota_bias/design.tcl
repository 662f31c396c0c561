namespace eval ota_bias {
    # CORE
    # The core's mirror is the OTA's bias mirror, read from the design point:
    # its diode on vbp, out1 on the gate line, out2 (M5) on tail and out3 (M7)
    # on out.

    # Weak inversion at 2 uA; lvt for the body effect of sources at VEB
    variable pair {-device nfet_01v8_lvt -w 5 -l 2 -fingers 4 -split 1}

    # About 26 kOhm, so UT ln 8 / R is about 2.1 uA at tt 27 C
    variable resistor {-width 1.41 -length 4.15 -segments 4}

    variable pnp {-device pnp_05v5_W3p40L3p40}

    # START-UP
    # DEFAULT pulls the sense node up to vbp while the nfet gate line is low;
    # INJECT drives the gate line from vdd while the latch line is low.
    variable startup_switch {-device pfet_01v8 -w 0.42 -l 1 -fingers 2 -well vdd}

    # HOLD keeps sense up once it has risen, and LATCH_UP pulls the latch
    # line back to vdd once sense has fallen
    variable startup_hold {-device pfet_01v8 -w 0.42 -l 8 -fingers 2 -well vdd}

    # Pulls the latch line down while sense is up
    variable startup_latch_down {-device nfet_01v8 -w 0.42 -l 1 -fingers 2}

    # The sense device and the diode under it
    variable startup_sense {-device nfet_01v8_lvt -w 2 -l 1 -fingers 4}

    # PULL discharges vbp while sense is up. The gates of M5 and M7 load vbp
    # with several picofarads, which the core alone slews for microseconds
    # once INJECT has let go.
    variable startup_pull {-device nfet_01v8 -w 0.42 -l 1 -fingers 2}
}
