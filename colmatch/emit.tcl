namespace eval colmatch {}

# Write the netlist, and in Magic paint and save the cell.
proc colmatch::emit {cell ports devices outdir} {
    colmatch::netlist::write [file join $outdir spice] $cell $ports $devices
    if {[namespace exists ::magic]} {
        colmatch::draw::render
        colmatch::draw::save [file join $outdir mag]
    }
    return $cell
}
