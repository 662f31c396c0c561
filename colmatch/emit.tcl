namespace eval colmatch {}

# Write the netlist, and in Magic paint and save the cell.
proc colmatch::emit {cell ports devices outdir} {
    colmatch::netlist::write [file join $outdir spice] $cell $ports $devices
    colmatch::emit_layout $outdir
    return $cell
}

# As emit, for device lines from colmatch::netlist::device.
proc colmatch::emit_lines {cell ports lines outdir} {
    colmatch::netlist::write_lines [file join $outdir spice] $cell $ports $lines
    colmatch::emit_layout $outdir
    return $cell
}

proc colmatch::emit_layout {outdir} {
    if {[namespace exists ::magic]} {
        colmatch::draw::render
        colmatch::draw::save [file join $outdir mag]
    }
}
