# Replica column drawn from the kit's device generators; run from the project root by `make layout`

# layout rules, um
set pitch_track 0.5
set pitch_rail 0.5
set rail_offset 0.35
set drop_offset 0.42
set via_top -0.5
set device_margin 0.135
set half_gap 0.2
set channel_clearance 0.3
set track_width 0.17
set spine_pitch 0.6
set row_gap 0.3
set zone_width 1.0
set taps_every 8
set out_gds build/gds/replica_column.gds

# supplies on drains, sources and taps go down to first-metal rails under their row
set rails {vss vddp vdd}
set ports {start trim0 trim1 trim2 reset sae pre_b vddp vdd vss}
# sae is labelled on its own track, which keeps its wire short
set local_ports {sae}

# floorplan: flat device names from cells/replica_column.spice
set stage_cells {
    1 {XRD1 XR10 XR11 XR12 XR13 XR14 XR15 XR16 XR17 XRD2}
    2 {XRD3 XR20 XR21 XR22 XR23 XR24 XR25 XR26 XR27 XRD4}
}
set cell_nfets {XPGL XPGR XPDL XPDR}
set cell_pfets {XPUL XPUR}
# Each sub-bitline MIM lies over its own stack on metal3 and metal4. Its top plate lands on the
# sub-bitline spine in the top cell row and its bottom plate on that row's XPDL source drop.
set stage_caps {1 XCB1 2 XCB2}
set cap_row 0
set cap_landing_device XPDL
set cap_landing_y -1.1

# the column select and the whole wordline driver sit just left of stage 1's wordline spine
set start_p {XCSP1 XCSP2 XCSOP}
set start_n {XCSN1 XCSN2 XCSON}
set driver_p {XWDP3 XWDP2 XWDP1 XWDPD}
set driver_n {XWDND XWDN1 XWDN2 XWDN3 XWDCL}
set stage_foot {
    1 {trip_p {XPC1 XT1P XT1E XY1D XY1E XY1F XK1P} trip_n {XT1C XY1A XY1B XY1C XK1N}
       out_p XB1P out_n XB1N}
    2 {trip_p {XPC2 XT2P XT2E XY2D XY2F} trip_n {XT2C XY2A XY2C}
       out_p {XB2P XR2D XR2C} out_n {XB2N XR2B XR2A}}
}

set bar_reach 0.5
# x and y of each tripping gate are kept a track apart, because they switch in opposite directions
set pinned_tracks {rbl1 0 rbl2 0 wlr1 0 wlr2 0 x1 1 x2 1 y1 3 y2 3}
# A cell's q falls while its wordline rises, so q keeps a track away from the wordline.
set q_track 2

# Magic reads this script from standard input and goes on after an error, so the build is
# wrapped to stop at the first one and fail make.
if {[catch {

# netlist
proc read_subckts {paths} {
    global subckt_ports subckt_lines
    foreach path $paths {
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    set subckt_ports($name) [lrange $words 2 end]
                    set subckt_lines($name) {}
                }
                .ends { set name "" }
                default {
                    if {$name ne ""} { lappend subckt_lines($name) $words }
                }
            }
        }
    }
}

proc flatten {name prefix netmap} {
    global subckt_ports subckt_lines devices
    foreach words $subckt_lines($name) {
        set params [dict create]
        set plain {}
        foreach word $words {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params $key $value
            } else {
                lappend plain $word
            }
        }
        set instance [string toupper [lindex $plain 0]]
        set model [lindex $plain end]
        set nets {}
        foreach net [lrange $plain 1 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets "${prefix}$net"
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            dict set devices "${prefix}$instance" [dict create model $model nets $nets params $params]
        } else {
            set inner [dict create]
            foreach port $subckt_ports($model) net $nets {
                dict set inner $port $net
            }
            set inner_prefix [expr {$prefix eq "" ? "$instance." : "$prefix$instance."}]
            flatten $model $inner_prefix $inner
        }
    }
}

set devices [dict create]
read_subckts {cells/replica_column.spice cells/replica_cell.spice}
flatten replica_column "" [dict create]

proc kind {device} {
    global devices
    set model [dict get $devices $device model]
    if {[string match *nfet* $model]} { return n }
    if {[string match *pfet* $model]} { return p }
    return c
}

# geometry of the generators' output, measured on their cells (origin at the channel centre)
proc device_shape {device} {
    global devices drop_offset device_margin rails
    set params [dict get $devices $device params]
    set w [dict get $params w]
    set l [dict get $params l]
    set k [kind $device]
    set centre [expr {$k eq "n" ? -0.155 : -0.18}]
    set gate_rise [expr {$k eq "n" ? 0.275 : 0.32}]
    set contact [expr {$l / 2 + 0.145}]
    set drop [expr {max($contact, $drop_offset)}]
    set diff_half [expr {$l / 2 + 0.29}]
    # drains and sources that fall to a rail need no step out, so such devices pack closer
    lassign [dict get $devices $device nets] drain gate source
    if {$drain in $rails && $source in $rails} { set drop $contact }
    set half [expr {max($diff_half + $device_margin, $drop + 0.13 + 0.1)}]
    set gate_y [expr {$centre + $w / 2 + $gate_rise}]
    return [dict create half $half w $w l $l centre $centre contact $contact drop $drop \
        diff_half $diff_half gate_y $gate_y]
}

proc item_half {item} {
    global half_gap
    lassign $item type name
    switch $type {
        device { return [dict get [device_shape $name] half] }
        gap { return $half_gap }
        slot { return 0.6 }
        default { return 0.5 }
    }
}

# item centres from the segment's left edge; a slot sits at its own offset or later
proc item_positions {items} {
    set x 0
    set previous 0
    set positions {}
    foreach item $items {
        set half [item_half $item]
        set x [expr {$x + $previous + $half}]
        if {[lindex $item 0] eq "slot"} { set x [expr {max($x, [lindex $item 1])}] }
        lappend positions $x
        set previous $half
    }
    return [list $positions [expr {$x + $previous}]]
}
proc items_width {items} {
    return [lindex [item_positions $items] 1]
}

# Each stage has its own two spines at the same place in its segment, so both stages see the
# same wire. The sub-bitline spine runs between the two pass-gate drains of each cell, where
# XPGL ends and XPGR begins, and picks them up with a short metal2 bar; the foot row keeps a
# slot free of risers under it. Offsets are from the stage's anchor: {stage offset width}.
set rbl_offset [expr {2 * [dict get [device_shape [lindex [dict get $stage_cells 1] 0].XPGL] half]}]
set stage_spines [list wlr1 {1 -0.4 0.26} rbl1 [list 1 $rbl_offset 0.26] \
    wlr2 {2 -0.4 0.26} rbl2 [list 2 $rbl_offset 0.26]]

# item lists: each item is {type name ?flip?}; type is device, ptap, ntap, gap or slot, and a
# slot keeps the place of a stage spine free in its row
proc pfet_group {names} {
    global devices taps_every
    set body [lindex [dict get $devices [lindex $names 0] nets] 3]
    set items [list {gap {}} [list ntap $body]]
    set count 0
    foreach name $names {
        lappend items [list device $name]
        if {[incr count] % $taps_every == 0 && $count < [llength $names]} { lappend items [list ntap $body] }
    }
    lappend items {gap {}}
    return $items
}
proc nfet_group {names} {
    global taps_every
    set items [list {ptap vss}]
    set count 0
    foreach name $names {
        lappend items [list device $name]
        if {[incr count] % $taps_every == 0} { lappend items {ptap vss} }
    }
    if {$count % $taps_every != 0} { lappend items {ptap vss} }
    return $items
}
proc devices_of {items} {
    set names {}
    foreach item $items {
        if {[lindex $item 0] eq "device"} { lappend names [lindex $item 1] }
    }
    return $names
}

# one replica cell per row
proc cell_items {cell} {
    global cell_nfets cell_pfets
    # XPGL is turned round, so its drain meets XPGR's under the sub-bitline spine
    set items [list [list device $cell.XPGL flip]]
    foreach part [lrange $cell_nfets 1 end] { lappend items [list device $cell.$part] }
    lappend items {ptap vss}
    set pullups {}
    foreach part $cell_pfets { lappend pullups $cell.$part }
    return [concat $items [pfet_group $pullups]]
}

proc foot_items {plan} {
    global rbl_offset
    return [concat [list [list slot $rbl_offset]] [pfet_group [dict get $plan trip_p]] \
        [nfet_group [dict get $plan trip_n]] \
        [pfet_group [dict get $plan out_p]] [nfet_group [dict get $plan out_n]]]
}

# Each select (XE*) sits left of the cell row that it drives, so an off row's select, which
# switches every cycle, has a short wire, and its static input takes the spine.
set selects [dict create]
foreach device [lsort [dict keys $devices]] {
    if {[regexp {^XE([0-9])} $device -> row]} { dict lappend selects on$row $device }
}

# rows from the top down; each is a list of anchor and item list pairs
set floorplan {}
foreach index {0 1 2 3 4 5 6 7 8 9} {
    set segments {}
    set select [lindex [dict get $devices [lindex [dict get $stage_cells 1] $index].XPDL nets] 1]
    if {[dict exists $selects $select]} {
        set select_p {}
        set select_n {}
        foreach device [dict get $selects $select] { lappend select_[kind $device] $device }
        lappend segments left [concat [pfet_group $select_p] [nfet_group $select_n]]
    }
    dict for {stage cells} $stage_cells {
        lappend segments stage$stage [cell_items [lindex $cells $index]]
    }
    lappend floorplan $segments
}
set segments [list left [concat [pfet_group $start_p] [nfet_group $start_n] \
    [pfet_group $driver_p] [nfet_group $driver_n]]]
dict for {stage plan} $stage_foot {
    lappend segments stage$stage [foot_items $plan]
}
lappend floorplan $segments

# the precharge and reset complements and the thermometer decode (XD*)
set complements_p {XPRP XRBP}
set complements_n {XPRN XRBN}
set decode_p {}
set decode_n {}
foreach device [lsort -dictionary [dict keys $devices]] {
    if {![regexp {^XD[0-9]} $device]} continue
    lappend decode_[kind $device] $device
}
lappend floorplan [list left [concat [pfet_group $complements_p] [nfet_group $complements_n] \
    [pfet_group $decode_p] [nfet_group $decode_n]]]

set placed [dict values $stage_caps]
foreach segments $floorplan {
    foreach {anchor items} $segments { lappend placed {*}[devices_of $items] }
}
foreach device [dict keys $devices] {
    if {$device ni $placed} { error "$device is in the netlist but not in the floorplan" }
}

# x anchors: the general spines on the left, then the left segments, then each stage behind
# its own two spines
set general_spines {}
proc anchor_widths {anchor} {
    global floorplan
    set width 0
    foreach segments $floorplan {
        if {[dict exists $segments $anchor] && [llength $segments] > 2} {
            set width [expr {max($width, [items_width [dict get $segments $anchor]])}]
        }
    }
    return $width
}
proc place_anchors {} {
    global anchors general_spines spine_pitch zone_width stage_cells stage_spines spine_x spine_width
    set spine_x [dict create]
    set spine_width [dict create]
    set x 0.5
    foreach net $general_spines {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set anchors [dict create left [expr {$x + 0.3}]]
    set previous left
    foreach stage [dict keys $stage_cells] {
        set zone [expr {[dict get $anchors $previous] + [anchor_widths $previous] + 0.2}]
        dict set anchors stage$stage [expr {$zone + $zone_width}]
        set previous stage$stage
        dict for {net place} $stage_spines {
            lassign $place owner offset width
            if {$owner != $stage} continue
            dict set spine_x $net [expr {$zone + $zone_width + $offset}]
            dict set spine_width $net $width
        }
    }
}

# Magic works in 5 nm units here; every coordinate below is in um
proc u {value} { return "[format %.3f $value]um" }

# Rows are laid out twice without drawing (to find the nets that span rows, then each row's
# height) and once more to draw. Contacts are painted last in each row, because metal
# painted over a contact replaces it.
set dry 1
set offset_y 0
proc rect {layer x1 y1 x2 y2} {
    global contacts dry offset_y row_top
    set row_top [expr {max($row_top, $y2)}]
    if {$dry} return
    if {$layer in {psc nsc mcon via1 via2 via3}} {
        lappend contacts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [u $x1] [u [expr {$y1 + $offset_y}]] [u $x2] [u [expr {$y2 + $offset_y}]]
    paint $layer
}

proc place {device x y} {
    global devices generated dry offset_y
    if {$dry} return
    set model [dict get $devices $device model]
    set params [dict get $devices $device params]
    set w [dict get $params w]
    set l [dict get $params l]
    set key "$model $w $l"
    if {![dict exists $generated $key]} {
        if {[kind $device] eq "c"} {
            dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l]
        } else {
            dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l \
                guard 0 topc 1 botc 0]
        }
    }
    load replica_column
    box values [u $x] [u [expr {$y + $offset_y}]] [u $x] [u [expr {$y + $offset_y}]]
    getcell [dict get $generated $key] child 0 0
}

proc via1 {x y {m1_wide 0}} {
    if {$m1_wide} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_item {item x} {
    global devices terminals rail_terminals well_boxes row_bottom rails via_top
    lassign $item type name flip
    switch $type {
        gap - slot {}
        ptap - ntap {
            set y -0.6
            set diff [expr {$type eq "ptap" ? "psd" : "nsd"}]
            set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
            rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
            rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
            via1 $x $y
            lappend rail_terminals [list $name $x $y]
            if {$type eq "ntap"} {
                lappend well_boxes [list [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]]
            }
        }
        device {
            set shape [device_shape $name]
            set nets [dict get $devices $name nets]
            set w [dict get $shape w]
            # every gate contact on one line at y = 0, so the risers from the narrow devices stay short
            set lift [expr {-[dict get $shape gate_y]}]
            place $name $x $lift
            lassign $nets drain gate source body
            if {$flip eq "flip"} { lassign [list $source $drain] drain source }
            set y [expr {[dict get $shape centre] + $lift}]
            set contact [dict get $shape contact]
            set drop [dict get $shape drop]
            set row_bottom [expr {min($row_bottom, $y - $w / 2 - 0.35)}]
            # On a wide device the contact vias go to the top of the drain and source strips,
            # which keeps the risers to the tracks short.
            set via_y [expr {max($y, $via_top)}]
            # drain on the left contact and source on the right unless flipped; both step out
            # clear of the gate via
            foreach net [list $drain $source] side {-1 1} {
                set via_x [expr {$x + $side * $contact}]
                set drop_x [expr {$x + $side * $drop}]
                via1 $via_x $via_y
                if {$net in $rails} {
                    lappend rail_terminals [list $net $via_x $via_y]
                    continue
                }
                rect m2 [expr {min($via_x, $drop_x) - 0.13}] [expr {$via_y - 0.16}] \
                    [expr {max($via_x, $drop_x) + 0.13}] [expr {$via_y + 0.16}]
                lappend terminals [list $net $drop_x $via_y]
            }
            # the gate's first-metal pad runs across, to stay clear of the drain and source strips
            via1 $x 0 1
            # A long gate on a supply falls straight to its rail between its own contacts, which
            # saves a track in every cell row.
            if {$gate in $rails && $contact - 0.13 - 0.13 >= 0.3} {
                lappend rail_terminals [list $gate $x 0]
            } else {
                lappend terminals [list $gate $x 0]
            }
            if {[kind $name] eq "p"} {
                set diff_half [dict get $shape diff_half]
                lappend well_boxes [list [expr {$x - $diff_half - 0.2}] [expr {$y - $w / 2 - 0.32}] \
                    [expr {$x + $diff_half + 0.2}] 0.2]
            }
        }
    }
}

# Both plates rise on metal4 to a via3 and via2 stack well above the plate; metal3 drawn any
# nearer than 1.34 um to the cap fails capm.11 even where it is the plate's own.
proc draw_mim {name top_x island_y bottom_island_x} {
    global devices contacts
    set params [dict get $devices $name params]
    set w [dict get $params w]
    set l [dict get $params l]
    set x [expr {$top_x + 0.73}]
    set y [expr {$island_y - 1.75 - $l / 2}]
    set contacts {}
    place $name $x $y
    set bottom_x [expr {$x + $w / 2 + 0.69}]
    rect m4 [expr {$top_x - 0.3}] $y [expr {$top_x + 0.3}] [expr {$island_y + 0.3}]
    rect m4 [expr {$bottom_x - 0.2}] $y [expr {$bottom_x + 0.3}] [expr {$island_y + 0.3}]
    rect m4 [expr {min($bottom_x, $bottom_island_x) - 0.3}] [expr {$island_y - 0.3}] \
        [expr {max($bottom_x, $bottom_island_x) + 0.3}] [expr {$island_y + 0.3}]
    foreach stack_x [list $top_x $bottom_island_x] {
        rect m3 [expr {$stack_x - 0.25}] [expr {$island_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$island_y + 0.25}]
        rect via3 [expr {$stack_x - 0.16}] [expr {$island_y - 0.16}] [expr {$stack_x + 0.16}] [expr {$island_y + 0.16}]
        rect via2 [expr {$stack_x - 0.14}] [expr {$island_y - 0.14}] [expr {$stack_x + 0.14}] [expr {$island_y + 0.14}]
        rect m2 [expr {$stack_x - 0.14}] [expr {$island_y - 0.185}] [expr {$stack_x + 0.14}] [expr {$island_y + 0.185}]
    }
    foreach contact $contacts {
        lassign $contact layer x1 y1 x2 y2
        box values [u $x1] [u $y1] [u $x2] [u $y2]
        paint $layer
    }
}

# one n-well over each group of pfets and its tap
proc draw_wells {} {
    global well_boxes
    set group {}
    set last_x -1e9
    foreach well [lsort -real -index 0 $well_boxes] {
        if {[lindex $well 0] > $last_x + 1.0 && $group ne {}} {
            draw_well $group
            set group {}
        }
        lappend group $well
        set last_x [lindex $well 2]
    }
    if {$group ne {}} { draw_well $group }
}
proc draw_well {group} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach well $group {
        lassign $well a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}

proc span_add {spans_name net x} {
    upvar $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Lays out one row with its gate line at y = 0 and returns its nets, its extent below the
# gate line and, for the spines, the places where it meets them.
proc draw_row {segments} {
    global anchors terminals rail_terminals well_boxes row_bottom row_top contacts rails \
        q_track pitch_track pitch_rail rail_offset channel_clearance track_width spine_x spine_width bar_reach pinned_tracks dry offset_y \
        ports local_ports port_places
    set terminals {}
    set rail_terminals {}
    set well_boxes {}
    set contacts {}
    set row_bottom -0.6
    set row_top -1e9

    foreach {anchor items} $segments {
        set left [dict get $anchors $anchor]
        foreach item $items position [lindex [item_positions $items] 0] {
            draw_item $item [expr {$left + $position}]
        }
    }
    draw_wells
    set nets {}
    set meets {}

    # rails, each reaching its spine
    set rail_nets {}
    foreach net $rails {
        foreach terminal $rail_terminals {
            if {[lindex $terminal 0] eq $net} { lappend rail_nets $net; break }
        }
    }
    foreach net $rail_nets {
        set rail_y [expr {$row_bottom - $rail_offset - [lsearch $rail_nets $net] * $pitch_rail}]
        set left 1e9
        set right -1e9
        foreach terminal $rail_terminals {
            lassign $terminal name x y
            if {$name ne $net} continue
            rect m2 [expr {$x - 0.13}] [expr {$rail_y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$rail_y - 0.13}] [expr {$x + 0.13}] [expr {$rail_y + 0.13}]
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x)}]
        }
        if {[dict exists $spine_x $net]} {
            set x [dict get $spine_x $net]
            set left [expr {min($left, $x)}]
            via1 $x $rail_y
            lappend meets [list $net $rail_y]
        }
        rect m1 [expr {$left - 0.2}] [expr {$rail_y - 0.13}] [expr {$right + 0.2}] [expr {$rail_y + 0.13}]
        lappend nets $net
    }
    set bottom [expr {$row_bottom - $rail_offset - ([llength $rail_nets] - 1) * $pitch_rail - 0.16}]

    # channel: one first-metal track per net, nets packed left to right
    set channel_y 0
    foreach terminal $terminals {
        set channel_y [expr {max($channel_y, [lindex $terminal 2] + 0.2)}]
    }
    set channel_y [expr {$channel_y + $channel_clearance}]

    # a terminal next to its own spine needs no track
    set tracked {}
    foreach terminal $terminals {
        lassign $terminal net x y
        if {[dict exists $spine_width $net] && abs($x - [dict get $spine_x $net]) <= $bar_reach} {
            set spine [dict get $spine_x $net]
            rect m2 [expr {min($x, $spine) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $spine) + 0.13}] [expr {$y + 0.16}]
            lappend meets [list $net $y]
            if {$net ni $nets} { lappend nets $net }
        } else {
            lappend tracked $terminal
        }
    }
    set terminals $tracked
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y
        span_add spans $net $x
    }
    dict for {net span} $spans {
        if {$net ni $nets} { lappend nets $net }
        if {[dict exists $spine_x $net]} { span_add spans $net [dict get $spine_x $net] }
    }
    set track_of [dict create]
    set occupied [dict create]
    dict for {net track} $pinned_tracks {
        if {![dict exists $spans $net]} continue
        dict set track_of $net $track
        dict lappend occupied $track [dict get $spans $net]
    }
    # Short nets take the low tracks, so the risers of the local logic nets cross no long track.
    set order {}
    dict for {net span} $spans {
        lappend order [list $net [expr {[lindex $span 1] - [lindex $span 0]}] [lindex $span 0]]
    }
    foreach entry [lsort -real -index 1 [lsort -real -index 2 $order]] {
        set net [lindex $entry 0]
        set span [dict get $spans $net]
        if {[dict exists $track_of $net]} continue
        lassign $span left right
        set track [expr {[string match *.q $net] ? $q_track : 0}]
        while 1 {
            set clash 0
            if {[dict exists $occupied $track]} {
                foreach other [dict get $occupied $track] {
                    lassign $other a b
                    if {$left < $b + 1.0 && $right > $a - 1.0} { set clash 1; break }
                }
            }
            if {!$clash} break
            incr track
        }
        dict set track_of $net $track
        dict lappend occupied $track $span
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        set track_y [expr {$channel_y + [dict get $track_of $net] * $pitch_track}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$track_y + 0.16}]
        rect m1 [expr {$x - 0.16}] [expr {$track_y - 0.13}] [expr {$x + 0.16}] [expr {$track_y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$track_y - 0.13}] [expr {$x + 0.13}] [expr {$track_y + 0.13}]
    }
    dict for {net span} $spans {
        lassign $span left right
        set track_y [expr {$channel_y + [dict get $track_of $net] * $pitch_track}]
        rect m1 [expr {$left - 0.2}] [expr {$track_y - $track_width / 2}] [expr {$right + 0.2}] [expr {$track_y + $track_width / 2}]
        if {[dict exists $spine_x $net]} {
            via1 [dict get $spine_x $net] $track_y 1
            lappend meets [list $net $track_y]
        } elseif {$net in $ports && !$dry} {
            dict set port_places $net [list metal1 [expr {$left - 0.2}] [expr {$track_y - $track_width / 2 + $offset_y}] \
                [expr {$left + 0.2}] [expr {$track_y + $track_width / 2 + $offset_y}]]
        }
    }

    if {!$dry} {
        foreach contact $contacts {
            lassign $contact layer x1 y1 x2 y2
            box values [u $x1] [u [expr {$y1 + $offset_y}]] [u $x2] [u [expr {$y2 + $offset_y}]]
            paint $layer
        }
    }
    return [list $nets $row_top $bottom $meets]
}

# first pass: which nets need a spine
set anchors [dict create left 0 stage1 0 stage2 0]
set spine_x [dict create]
set spine_width [dict create]
set rows_of [dict create]
foreach segments $floorplan {
    lassign [draw_row $segments] nets
    foreach net $nets { dict incr rows_of $net }
}
# ports first, then the others by name
foreach net $ports {
    if {$net ni $local_ports} { lappend general_spines $net }
}
foreach net [lsort [dict keys $rows_of]] {
    if {[dict exists $stage_spines $net] || $net in $ports} continue
    if {[dict get $rows_of $net] > 1} { lappend general_spines $net }
}
place_anchors

# second pass: row heights, stacked from the top down with a gap between rows
set row_offsets {}
set cursor 0
foreach segments $floorplan {
    lassign [draw_row $segments] nets top bottom
    set offset [expr {$cursor - $top}]
    lappend row_offsets $offset
    set cursor [expr {$offset + $bottom - $row_gap}]
}

# drawing
drc off
cellname create replica_column
load replica_column
box values 0 0 0 0
set generated [dict create]
set port_places [dict create]
set dry 0
set spine_ends [dict create]
foreach segments $floorplan offset $row_offsets {
    set offset_y $offset
    lassign [draw_row $segments] nets top bottom meets
    foreach meet $meets {
        lassign $meet net y
        dict lappend spine_ends $net [expr {$y + $offset}]
    }
}
load replica_column
set offset_y 0

# spines on metal2, each from its lowest row to its highest
dict for {net ys} $spine_ends {
    set x [dict get $spine_x $net]
    set half [expr {[dict exists $spine_width $net] ? [dict get $spine_width $net] / 2 : 0.13}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    box values [u [expr {$x - $half}]] [u [expr {$low - 0.16}]] [u [expr {$x + $half}]] [u [expr {$high + 0.16}]]
    paint m2
    if {$net in $ports} {
        dict set port_places $net [list metal2 [expr {$x - 0.13}] [expr {$low - 0.16}] \
            [expr {$x + 0.13}] [expr {$low + 0.16}]]
    }
}

# sub-bitline MIMs over the stacks
dict for {stage name} $stage_caps {
    set cell [lindex [dict get $stage_cells $stage] $cap_row]
    set items [cell_items $cell]
    set index [lsearch -index 1 $items $cell.$cap_landing_device]
    set centre [lindex [lindex [item_positions $items] 0] $index]
    set landing_x [expr {[dict get $anchors stage$stage] + $centre + [dict get [device_shape $cell.$cap_landing_device] contact]}]
    if {[lindex [dict get $devices $cell.$cap_landing_device nets] 2] ne [lindex [dict get $devices $name nets] 1]} {
        error "$name: the bottom plate would land on another net"
    }
    set top_x [dict get $spine_x [lindex [dict get $devices $name nets] 0]]
    draw_mim $name $top_x [expr {[lindex $row_offsets $cap_row] + $cap_landing_y}] $landing_x
}

# ports
set index 0
foreach port $ports {
    lassign [dict get $port_places $port] layer x1 y1 x2 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $port c $layer
    port make [incr index]
    port use [expr {$port in {vdd vddp} ? "power" : ($port eq "vss" ? "ground" : "signal")}]
}

puts [format "replica_column: %d rows, %d general spines, stages at x = %.2f and %.2f um" \
    [llength $floorplan] [llength $general_spines] [dict get $anchors stage1] [dict get $anchors stage2]]

# check and write
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "replica_column: Magic DRC [lindex $errors 0] errors"
file mkdir [file dirname $out_gds]
gds write $out_gds

} message]} {
    puts stderr "replica_column: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
