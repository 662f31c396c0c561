# Shared by the batch-Magic scripts that draw cells into $out.

# READING CELLS
proc read_lines {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc spice_lines {cell} {
    global out
    read_lines [file join $out spice $cell.spice]
}

proc device_lines {lines} {
    lsearch -all -inline -regexp $lines {^X}
}

proc spice_ports {lines} {
    lrange [lsearch -inline -regexp $lines {^\.subckt}] 2 end
}

# Name and layer of each port of a .mag file, in port number order
proc mag_port_labels {path} {
    set lines [read_lines $path]
    set ports {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^flabel } $line] || [regexp {^rlabel } $line]} {
            set next [lindex $lines [expr {$i + 1}]]
            if {[regexp {^port (\d+)} $next -> number]} {
                lappend ports [list $number [lindex $line end] [lindex $line 1]]
            }
        }
    }
    lmap port [lsort -integer -index 0 $ports] {lrange $port 1 2}
}

proc mag_ports {path} {
    lmap label [mag_port_labels $path] {lindex $label 0}
}

# Unit counts that the generator states for the layout check
proc stated_groups {cell} {
    global out
    set handle [open [file join $out mag $cell.mag]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^string colmatch_groups (.*)$} $text -> groups]} {
        error "$cell states no colmatch_groups"
    }
    return $groups
}

# Netlist Magic extracts from the saved cell
# A `drc check` earlier in the same Magic process can leave the resistors out
# of the extraction, so the scripts that call this run no DRC.
proc extracted_lines {cell} {
    global out
    set folder [file join [pwd] extract]
    file mkdir $folder
    load [file join $out mag $cell]
    select top cell
    set here [pwd]
    cd $folder
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    read_lines [file join $folder $cell.spice]
}

# REFUSALS
# Each call must raise an error matching its pattern, and leave no new cell
# and no new file behind.
proc expect_refusals {generator cases} {
    global out
    foreach {what arguments pattern} $cases {
        set before [cellname list allcells]
        set files [glob -nocomplain -directory $out -tails */*]
        harness::expect_error "$generator refuses $what" {
            colmatch::$generator {*}$arguments -outdir $out
        } $pattern
        harness::expect "$generator draws nothing for $what" {
            list [expr {[cellname list allcells] eq $before}] [expr {[glob -nocomplain -directory $out -tails */*] eq $files}]
        } {1 1}
    }
}
