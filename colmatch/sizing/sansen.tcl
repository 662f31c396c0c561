# Square-law sizing of the two-stage Miller OTA by the method of "Systematic
# Design of Operational Amplifiers" (Willy Sansen). Pure Tcl, in SI units
# throughout: Hz, F, m, A, S, V, K.

namespace eval colmatch::sizing::sansen {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    # Inputs and their units
    variable units [dict create \
        -gbw Hz -cl F -alpha {} -beta {} -gamma {} \
        -kprime A/V^2 -vgst6 V -vgst1 V -cgs_per_width F/m \
        -vsat m/s -critical_field V/m -lmin m -temperature K]

    # The note's technology. From "Design for GBW and phase margin": CGS = k W
    # with k = 2e-11 F/cm; fT = 1.35 / L (MHz, L in cm) / (1 + 2.8e4 L / VGST),
    # where 1.35 MHz cm is vsat / 2 pi with vsat = 8.5e6 cm/s; and, in the
    # example for GBW = 0.4 GHz and CL = 5 pF, K'n = 70 uA/V^2 and L6 = 0.5 um
    # as the minimum length. K' is the note's, IDS = K' W/L (VGS-VT)^2, half
    # of SPICE's KP.
    variable note_technology [dict create \
        -kprime 70e-6 \
        -cgs_per_width 2e-9 \
        -vsat 8.5e4 \
        -critical_field 2.8e6 \
        -lmin 0.5e-6]
}

package provide colmatch::sizing::sansen 0.1

# INPUTS

# The gm/ID sizing checks its own options here too, with its units and name.
proc colmatch::sizing::sansen::inputs {procname arguments {known ""} {owner colmatch::sizing::sansen}} {
    variable units
    if {$known eq ""} {
        set known $units
    }
    if {[llength $arguments] % 2} {
        error "${owner}::$procname: options come in pairs, got {$arguments}"
    }
    set values {}
    foreach {name value} $arguments {
        if {![dict exists $known $name]} {
            error "${owner}::$procname: unknown option $name (known: [join [dict keys $known] {, }])"
        }
        set unit [dict get $known $name]
        set in_unit [expr {$unit eq "" ? "" : " in $unit"}]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "${owner}::$procname: $name must be a positive number$in_unit, got {$value}"
        }
        dict set values [string range $name 1 end] [expr {double($value)}]
    }
    foreach name [dict keys $known] {
        if {![dict exists $values [string range $name 1 end]]} {
            error "${owner}::$procname: $name is missing"
        }
    }
    return $values
}

# TRANSIT FREQUENCY AGAINST LENGTH

# fT = vsat / (2 pi L) / (1 + Ecrit L / VGST): the square law for long
# devices, velocity saturation for short ones
proc colmatch::sizing::sansen::transit_frequency {length vgst vsat critical_field} {
    variable pi
    expr {$vsat / (2.0 * $pi * $length * (1.0 + $critical_field * $length / $vgst))}
}

# Root of 2 pi fT Ecrit/VGST L^2 + 2 pi fT L - vsat = 0, in the form that
# keeps its digits when the square-law term is small
proc colmatch::sizing::sansen::longest_length {fT vgst vsat critical_field} {
    variable pi
    set a [expr {2.0 * $pi * $fT * $critical_field / $vgst}]
    set b [expr {2.0 * $pi * $fT}]
    expr {2.0 * $vsat / ($b + sqrt($b * $b + 4.0 * $a * $vsat))}
}

# MILLER OTA

# The designer chooses alpha = CL/Cc, beta = Cc/Cn1 and gamma = fnd/GBW.
# L6 is the longest length whose fT still reaches fT6, but never under
# -lmin. When the floor binds, fT6_met is 0 and fT6_at_L6 tells by how much
# the second stage falls short; the note's own 0.4 GHz example is such a case.
proc colmatch::sizing::sansen::miller {args} {
    variable pi
    variable boltzmann
    set given [inputs miller $args]
    dict with given {}

    # Design for GBW and phase margin: GBW = fT6 / (alpha beta gamma (1 + 1/beta))
    set fT6 [expr {$alpha * $beta * $gamma * (1.0 + 1.0 / $beta) * $gbw}]
    set L6_fT [longest_length $fT6 $vgst6 $vsat $critical_field]
    set L6 [expr {max($L6_fT, $lmin)}]
    set fT6_at_L6 [transit_frequency $L6 $vgst6 $vsat $critical_field]

    # CL = alpha beta k W6, Cn1 = CGS6
    set W6 [expr {$cl / ($alpha * $beta * $cgs_per_width)}]
    set Cn1 [expr {$cgs_per_width * $W6}]
    set Cc [expr {$cl / $alpha}]

    # GBW = gm1 / (2 pi Cc), fnd = gm6 / (2 pi CL (1 + Cn1/Cc)) = gamma GBW
    set gm1 [expr {2.0 * $pi * $gbw * $Cc}]
    set fnd [expr {$gamma * $gbw}]
    set gm6 [expr {2.0 * $pi * $fnd * $cl * (1.0 + $Cn1 / $Cc)}]

    # Square law
    set IDS1 [expr {$gm1 * $vgst1 / 2.0}]
    set IDS6 [expr {$kprime * $W6 / $L6 * $vgst6 ** 2}]

    # Other specifications, noise: 4kT (4/3) / gm1 from both input devices,
    # integrated over a noise bandwidth of (pi/2) GBW, which gives (4/3) kT/Cc
    set density [expr {4.0 * $boltzmann * $temperature * (4.0 / 3.0) / $gm1}]
    set noise_rms [expr {sqrt($density * $pi / 2.0 * $gbw)}]

    dict create \
        fT6 $fT6 L6_fT $L6_fT L6 $L6 fT6_at_L6 $fT6_at_L6 \
        fT6_met [expr {$fT6_at_L6 >= $fT6 * (1.0 - 1e-9)}] \
        W6 $W6 Cn1 $Cn1 Cc $Cc gm1 $gm1 gm6 $gm6 fnd $fnd \
        IDS1 $IDS1 IDS6 $IDS6 \
        noise_density [expr {sqrt($density)}] noise_rms $noise_rms
}
