namespace eval colmatch::check {
    # Conducting layers of each type; a type on two layers is a contact.
    # Transistor tiles sit on poly (the gate) and on fet (to group the
    # tiles of one device), never on the diffusion around them. A resistor
    # body is on a layer of its own, joined to nothing; its heads are poly.
    variable type_layers {
        poly {poly}
        polycont {poly locali}
        xpolycontact {poly locali}
        npolyres {resistor}
        ppolyres {resistor}
        xpolyres {resistor}
        nmos {poly fet}
        nmoslvt {poly fet}
        nnmos {poly fet}
        mvnmos {poly fet}
        mvnnmos {poly fet}
        pmos {poly fet}
        pmoslvt {poly fet}
        pmoshvt {poly fet}
        pmosmvt {poly fet}
        mvpmos {poly fet}
        ndiff {ndiff}
        ndiffc {ndiff locali}
        mvndiff {ndiff}
        mvndiffc {ndiff locali}
        pdiff {pdiff}
        pdiffc {pdiff locali}
        mvpdiff {pdiff}
        mvpdiffc {pdiff locali}
        psubdiff {ptap}
        psubdiffcont {ptap locali}
        mvpsubdiff {ptap}
        mvpsubdiffcont {ptap locali}
        nsubdiff {ntap}
        nsubdiffcont {ntap locali}
        mvnsubdiff {ntap}
        mvnsubdiffcont {ntap locali}
        locali {locali}
        viali {locali metal1}
        metal1 {metal1}
        via1 {metal1 metal2}
        metal2 {metal2}
        via2 {metal2 metal3}
        metal3 {metal3}
        via3 {metal3 metal4}
        metal4 {metal4}
        via4 {metal4 metal5}
        metal5 {metal5}
        mimcap {mimcap}
        mimcapcontact {mimcap metal4}
        nwell {nwell}
        pwell {pwell}
        nbase {base}
    }

    variable fet_polarity {
        nmos n nmoslvt n nnmos n mvnmos n mvnnmos n
        pmos p pmoslvt p pmoshvt p pmosmvt p mvpmos p
    }

    # Layer pairs that connect where they touch, as in the connect section:
    # taps to their wells, diffusion to a butting tap of the same doping, and
    # the base region of a pnp to the n-well and n-tap around it.
    variable cross_joins {{ntap nwell} {ptap pwell} {ndiff ntap} {pdiff ptap} {base nwell} {ntap base}}
}

# UNION FIND

proc colmatch::check::find {parentName item} {
    upvar 1 $parentName parent
    if {![info exists parent($item)]} {
        set parent($item) $item
        return $item
    }
    set root $item
    while {$parent($root) ne $root} {
        set root $parent($root)
    }
    while {$parent($item) ne $root} {
        set next $parent($item)
        set parent($item) $root
        set item $next
    }
    return $root
}

proc colmatch::check::union {parentName first second} {
    upvar 1 $parentName parent
    set first [find parent $first]
    set second [find parent $second]
    if {$first ne $second} {
        set parent($second) $first
    }
}

# TOUCH TESTS

# Overlap, or a shared edge of nonzero length; corners alone do not count.
proc colmatch::check::touching {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$overlap_x >= 0 && $overlap_y >= 0 && ($overlap_x > 0 || $overlap_y > 0)}
}

# Pairs of touching rectangles {id x1 y1 x2 y2} within one list, by a sweep
# in x that keeps only the rectangles still reaching the sweep line.
proc colmatch::check::touch_pairs_within {rects} {
    set pairs {}
    set active {}
    foreach rect [lsort -integer -index 1 $rects] {
        set x [lindex $rect 1]
        set kept {}
        foreach other $active {
            if {[lindex $other 3] >= $x} {
                lappend kept $other
                if {[touching $other $rect]} {
                    lappend pairs [list [lindex $other 0] [lindex $rect 0]]
                }
            }
        }
        lappend kept $rect
        set active $kept
    }
    return $pairs
}

# Pairs {idFirst idSecond} of touching rectangles across two lists.
proc colmatch::check::touch_pairs_across {first second} {
    set events {}
    foreach rect $first {
        lappend events [linsert $rect end 0]
    }
    foreach rect $second {
        lappend events [linsert $rect end 1]
    }
    set pairs {}
    set active {{} {}}
    foreach rect [lsort -integer -index 1 $events] {
        set x [lindex $rect 1]
        set side [lindex $rect 5]
        set other_side [expr {1 - $side}]
        set kept {}
        foreach other [lindex $active $other_side] {
            if {[lindex $other 3] >= $x} {
                lappend kept $other
                if {[touching $other $rect]} {
                    if {$side} {
                        lappend pairs [list [lindex $other 0] [lindex $rect 0]]
                    } else {
                        lappend pairs [list [lindex $rect 0] [lindex $other 0]]
                    }
                }
            }
        }
        lset active $other_side $kept
        set own {}
        foreach other [lindex $active $side] {
            if {[lindex $other 3] >= $x} {
                lappend own $other
            }
        }
        lappend own $rect
        lset active $side $own
    }
    return $pairs
}

# EXTRACTION

proc colmatch::check::layer_rects {extraction layer} {
    set rects {}
    set tiles [dict get $extraction tiles]
    foreach id [dict get $extraction layer_tiles $layer] {
        lappend rects [linsert [lrange [lindex $tiles $id] 1 4] 0 $id]
    }
    return $rects
}

proc colmatch::check::extract {layout} {
    variable type_layers
    variable cross_joins

    # Tiles by conducting layer
    set tiles [dict get $layout rects]
    set layer_tiles {}
    foreach layer {poly fet resistor ndiff pdiff ptap ntap locali metal1 metal2 metal3 metal4 mimcap metal5 nwell pwell base} {
        dict set layer_tiles $layer {}
    }
    set id 0
    foreach tile $tiles {
        set type [lindex $tile 0]
        if {[dict exists $type_layers $type]} {
            foreach layer [dict get $type_layers $type] {
                dict lappend layer_tiles $layer $id
            }
        }
        incr id
    }
    set extraction [dict create tiles $tiles layer_tiles $layer_tiles unit [dict get $layout unit]]
    if {[dict exists $layout frame]} {
        dict set extraction frame [dict get $layout frame]
    }

    # Pieces of one layer
    array set piece {}
    dict for {layer ids} $layer_tiles {
        foreach id $ids {
            find piece $layer,$id
        }
        foreach pair [touch_pairs_within [layer_rects $extraction $layer]] {
            union piece $layer,[lindex $pair 0] $layer,[lindex $pair 1]
        }
    }

    # Nets: pieces joined by contacts and by touching layer pairs
    array set net [array get piece]
    dict for {layer ids} $layer_tiles {
        foreach id $ids {
            set type [lindex $tiles $id 0]
            set first [lindex [dict get $type_layers $type] 0]
            if {$first ne $layer} {
                union net $first,$id $layer,$id
            }
        }
    }
    foreach join $cross_joins {
        lassign $join first second
        set pairs [touch_pairs_across [layer_rects $extraction $first] [layer_rects $extraction $second]]
        foreach pair $pairs {
            union net $first,[lindex $pair 0] $second,[lindex $pair 1]
        }
    }
    set piece_of {}
    set net_of {}
    foreach item [array names piece] {
        dict set piece_of $item [find piece $item]
        dict set net_of $item [find net $item]
    }
    dict set extraction piece_of $piece_of
    dict set extraction net_of $net_of

    dict set extraction net_names [label_nets $extraction [dict get $layout labels]]
    dict set extraction devices [devices $extraction]
    dict set extraction bipolars [bipolars $extraction]
    dict set extraction resistors [resistors $extraction]
    dict set extraction capacitors [capacitors $extraction]
    dict set extraction islands [islands $extraction]
    dict set extraction rings [ring_candidates $extraction]
    return $extraction
}

# LABELS

# A label names the net of its layer under it: a tile holding the label's
# centre wins over one that only meets the label's rectangle.
proc colmatch::check::label_nets {extraction labels} {
    variable type_layers
    set tiles [dict get $extraction tiles]
    set net_of [dict get $extraction net_of]
    set names {}
    foreach label $labels {
        lassign $label type x1 y1 x2 y2 text
        if {![dict exists $type_layers $type]} {
            continue
        }
        set layer [lindex [dict get $type_layers $type] 0]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set held ""
        set met ""
        foreach id [dict get $extraction layer_tiles $layer] {
            lassign [lindex $tiles $id] - tx1 ty1 tx2 ty2
            if {$tx1 > $x2 || $tx2 < $x1 || $ty1 > $y2 || $ty2 < $y1} {
                continue
            }
            if {$met eq ""} {
                set met $id
            }
            if {$tx1 <= $cx && $cx <= $tx2 && $ty1 <= $cy && $cy <= $ty2} {
                set held $id
                break
            }
        }
        set id [expr {$held ne "" ? $held : $met}]
        if {$id eq ""} {
            continue
        }
        set node [dict get $net_of $layer,$id]
        if {![dict exists $names $node]} {
            dict set names $node $text
        }
    }
    return $names
}

proc colmatch::check::net_name {extraction node} {
    set names [dict get $extraction net_names]
    if {[dict exists $names $node]} {
        return [dict get $names $node]
    }
    return ""
}

# DEVICES

# A device's terminals are the nets of the diffusion beside its channel.
proc colmatch::check::devices {extraction} {
    variable fet_polarity
    variable type_layers
    set tiles [dict get $extraction tiles]
    set piece_of [dict get $extraction piece_of]
    set net_of [dict get $extraction net_of]

    set members {}
    foreach id [dict get $extraction layer_tiles fet] {
        dict lappend members [dict get $piece_of fet,$id] $id
    }

    # Diffusion pieces touching each device
    set diffusion {}
    foreach layer {ndiff pdiff} {
        lappend diffusion {*}[layer_rects $extraction $layer]
    }
    set touched {}
    foreach pair [touch_pairs_across [layer_rects $extraction fet] $diffusion] {
        lassign $pair fet_id diffusion_id
        set layer [lindex [dict get $type_layers [lindex $tiles $diffusion_id 0]] 0]
        dict lappend touched [dict get $piece_of fet,$fet_id] [dict get $piece_of $layer,$diffusion_id]
    }

    set devices {}
    dict for {root ids} $members {
        set pieces {}
        set terminals {}
        if {[dict exists $touched $root]} {
            set pieces [lsort -unique [dict get $touched $root]]
            set terminals [lsort -unique [lmap piece $pieces {dict get $net_of $piece}]]
        }
        set first [lindex $ids 0]
        lappend devices [dict merge [dict create \
            id $root \
            tiles $ids \
            polarity [dict get $fet_polarity [lindex $tiles $first 0]] \
            gate [dict get $net_of poly,$first] \
            diffusion $pieces \
            terminals $terminals] [tile_extent $tiles $ids]]
    }
    return [lsort -command colmatch::check::compare_position $devices]
}

# Bounding box, area and area-weighted centre of some tiles.
proc colmatch::check::tile_extent {tiles ids} {
    set area 0
    set sum_x 0.0
    set sum_y 0.0
    set box {}
    foreach id $ids {
        lassign [lindex $tiles $id] type x1 y1 x2 y2
        set tile_area [expr {($x2 - $x1) * ($y2 - $y1)}]
        incr area $tile_area
        set sum_x [expr {$sum_x + $tile_area * ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + $tile_area * ($y1 + $y2) / 2.0}]
        set box [box_extend $box [list $x1 $y1 $x2 $y2]]
    }
    dict create box $box area $area x [expr {$sum_x / $area}] y [expr {$sum_y / $area}]
}

# Tile ids of one layer by the piece they belong to.
proc colmatch::check::layer_pieces {extraction layer} {
    set piece_of [dict get $extraction piece_of]
    set members {}
    foreach id [dict get $extraction layer_tiles $layer] {
        dict lappend members [dict get $piece_of $layer,$id] $id
    }
    return $members
}

proc colmatch::check::compare_position {first second} {
    foreach key {x y} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {$a < $b} {
            return -1
        } elseif {$a > $b} {
            return 1
        }
    }
    return 0
}

proc colmatch::check::box_extend {box rect} {
    if {[llength $box] == 0} {
        return $rect
    }
    lassign $box x1 y1 x2 y2
    lassign $rect rx1 ry1 rx2 ry2
    list [expr {min($x1, $rx1)}] [expr {min($y1, $ry1)}] [expr {max($x2, $rx2)}] [expr {max($y2, $ry2)}]
}

# BIPOLARS

# A pnp is one connected base region with the p diffusion inside it as its
# emitter; its box and centre are the emitter's. Its collector is the
# substrate, so only the emitter and base nets are kept, and a pnp whose
# emitter sits on its base is a dummy.
proc colmatch::check::bipolars {extraction} {
    set tiles [dict get $extraction tiles]
    set piece_of [dict get $extraction piece_of]
    set net_of [dict get $extraction net_of]

    set emitters {}
    foreach pair [touch_pairs_across [layer_rects $extraction base] [layer_rects $extraction pdiff]] {
        lassign $pair base_id diffusion_id
        dict lappend emitters [dict get $piece_of base,$base_id] $diffusion_id
    }

    set diffusion [layer_pieces $extraction pdiff]
    set bipolars {}
    foreach root [lsort [dict keys $emitters]] {
        set pieces [lsort -unique [lmap id [dict get $emitters $root] {dict get $piece_of pdiff,$id}]]
        set ids [concat {*}[lmap piece $pieces {dict get $diffusion $piece}]]
        set emitter [lsort -unique [lmap piece $pieces {dict get $net_of $piece}]]
        set base [dict get $net_of $root]
        lappend bipolars [dict merge [dict create \
            id $root \
            tiles $ids \
            emitter $emitter \
            base $base \
            dummy [expr {$emitter eq $base}]] [tile_extent $tiles $ids]]
    }
    return [lsort -command colmatch::check::compare_position $bipolars]
}

# RESISTORS

# A resistor is one connected body; its heads are the pieces of poly that
# touch the body, and it is a dummy when two or more heads share one net.
proc colmatch::check::resistors {extraction} {
    set tiles [dict get $extraction tiles]
    set piece_of [dict get $extraction piece_of]
    set net_of [dict get $extraction net_of]

    set touched {}
    foreach pair [touch_pairs_across [layer_rects $extraction resistor] [layer_rects $extraction poly]] {
        lassign $pair body_id head_id
        dict lappend touched [dict get $piece_of resistor,$body_id] [dict get $piece_of poly,$head_id]
    }

    set resistors {}
    dict for {root ids} [layer_pieces $extraction resistor] {
        set heads {}
        if {[dict exists $touched $root]} {
            set heads [lsort -unique [dict get $touched $root]]
        }
        set terminals [lsort -unique [lmap head $heads {dict get $net_of $head}]]
        lappend resistors [dict merge [dict create \
            id $root \
            tiles $ids \
            heads $heads \
            terminals $terminals \
            dummy [expr {[llength $heads] >= 2 && [llength $terminals] == 1}]] [tile_extent $tiles $ids]]
    }
    return [lsort -command colmatch::check::compare_position $resistors]
}

# MIM CAPACITORS

# A unit is one connected top plate, its mimcap and mimcc tiles together.
# Its bottom plate is the metal3 net under most of its area, and a unit whose
# top plate is on that net is a dummy.
proc colmatch::check::capacitors {extraction} {
    set tiles [dict get $extraction tiles]
    set piece_of [dict get $extraction piece_of]
    set net_of [dict get $extraction net_of]

    # Metal3 area under each plate
    set under {}
    foreach pair [touch_pairs_across [layer_rects $extraction mimcap] [layer_rects $extraction metal3]] {
        lassign $pair plate_id metal_id
        lassign [lindex $tiles $plate_id] - ax1 ay1 ax2 ay2
        lassign [lindex $tiles $metal_id] - bx1 by1 bx2 by2
        set area [expr {(min($ax2, $bx2) - max($ax1, $bx1)) * (min($ay2, $by2) - max($ay1, $by1))}]
        if {$area <= 0} {
            continue
        }
        set root [dict get $piece_of mimcap,$plate_id]
        set node [dict get $net_of metal3,$metal_id]
        if {[dict exists $under $root $node]} {
            set area [expr {$area + [dict get $under $root $node]}]
        }
        dict set under $root $node $area
    }

    set units {}
    dict for {root ids} [layer_pieces $extraction mimcap] {
        set bottom ""
        if {[dict exists $under $root]} {
            set most 0
            dict for {node area} [dict get $under $root] {
                if {$area > $most} {
                    set bottom $node
                    set most $area
                }
            }
        }
        set top [dict get $net_of $root]
        lappend units [dict merge [dict create \
            id $root \
            tiles $ids \
            top $top \
            bottom $bottom \
            dummy [expr {$top eq $bottom}]] [tile_extent $tiles $ids]]
    }
    return [lsort -command colmatch::check::compare_position $units]
}

# DIFFUSION ISLANDS

# Devices joined through the diffusion that touches them; a device touching
# no diffusion is an island of its own.
proc colmatch::check::islands {extraction} {
    set piece_of [dict get $extraction piece_of]
    set devices [dict get $extraction devices]

    array set island {}
    set index 0
    foreach device $devices {
        find island device,$index
        foreach piece [dict get $device diffusion] {
            union island device,$index diffusion,$piece
        }
        incr index
    }

    set diffusion {}
    set piece_layer {}
    foreach layer {ndiff pdiff} {
        foreach rect [layer_rects $extraction $layer] {
            lappend diffusion $rect
            dict set piece_layer [lindex $rect 0] $layer
        }
    }

    # Extent of each island's diffusion, for the gap at a break
    set extent {}
    foreach rect $diffusion {
        set diffusion_id [lindex $rect 0]
        set layer [dict get $piece_layer $diffusion_id]
        set item diffusion,[dict get $piece_of $layer,$diffusion_id]
        if {![info exists island($item)]} {
            continue
        }
        set root [find island $item]
        set box {}
        if {[dict exists $extent $root]} {
            set box [dict get $extent $root]
        }
        dict set extent $root [box_extend $box [lrange $rect 1 4]]
    }

    set groups {}
    set index 0
    foreach device $devices {
        dict lappend groups [find island device,$index] $index
        incr index
    }
    set result {}
    dict for {root members} $groups {
        set members [lsort -command [list colmatch::check::compare_x $devices] $members]
        set box {}
        foreach member $members {
            set box [box_extend $box [dict get [lindex $devices $member] box]]
        }
        if {[dict exists $extent $root]} {
            set box [box_extend $box [dict get $extent $root]]
        }
        lappend result [dict create devices $members box $box]
    }
    return $result
}

proc colmatch::check::compare_x {devices first second} {
    set a [dict get [lindex $devices $first] x]
    set b [dict get [lindex $devices $second] x]
    if {$a < $b} {
        return -1
    } elseif {$a > $b} {
        return 1
    }
    return [expr {$first - $second}]
}

# RING CANDIDATES

# Each connected piece of tap is a candidate; its shapes are the tap itself
# and all locali and metal1 of the net the tap is on.
proc colmatch::check::ring_candidates {extraction} {
    set piece_of [dict get $extraction piece_of]
    set net_of [dict get $extraction net_of]

    set rings {}
    foreach {layer polarity} {ptap n ntap p} {
        set pieces {}
        foreach rect [layer_rects $extraction $layer] {
            dict lappend pieces [dict get $piece_of $layer,[lindex $rect 0]] [lrange $rect 1 4]
        }
        dict for {root rects} $pieces {
            set node [dict get $net_of $root]
            set box {}
            foreach rect $rects {
                set box [box_extend $box $rect]
            }
            set shapes [dict create $layer $rects locali {} metal1 {}]
            foreach metal {locali metal1} {
                foreach rect [layer_rects $extraction $metal] {
                    if {[dict get $net_of $metal,[lindex $rect 0]] eq $node} {
                        dict lappend shapes $metal [lrange $rect 1 4]
                    }
                }
            }
            lappend rings [dict create layer $layer polarity $polarity net $node box $box shapes $shapes]
        }
    }
    return $rings
}

# The parts of the rectangles that lie over the footprint rectangles.
proc colmatch::check::clip {rects footprint} {
    set parts {}
    foreach rect [lsort -integer -index 0 $rects] {
        lassign $rect x1 y1 x2 y2
        foreach area $footprint {
            lassign $area a1 b1 a2 b2
            set cx1 [expr {max($x1, $a1)}]
            set cx2 [expr {min($x2, $a2)}]
            set cy1 [expr {max($y1, $b1)}]
            set cy2 [expr {min($y2, $b2)}]
            if {$cx1 < $cx2 && $cy1 < $cy2} {
                lappend parts [list $cx1 $cy1 $cx2 $cy2]
            }
        }
    }
    return $parts
}
