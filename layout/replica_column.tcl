# Replica column drawn from the kit's device generators; run from the project root by `make layout`

# layout rules, um
set pitch_track 0.6
set drop_offset 0.42
set device_margin 0.135
set half_gap 0.2
set channel_clearance 0.6
set out_gds build/gds/replica_column.gds

# floorplan: flat device names from cells/replica_column.spice, left to right
set stage_plan {
    1 {driver_p {XWD.XP1 XWD.XP2 XWD.XP3 XWD.XPD} driver_n {XWD.XN3 XWD.XN2 XWD.XN1 XWD.XND}
       cells {XRD1 XR10 XR11 XR12 XR13 XR14 XR15 XR16 XR17 XRD2}
       tail_p {XPC1 XT1E XT1P XY1D XY1E XY1F} tail_n {XT1C XY1A XY1B XY1C}
       caps {XCB1 XCW1 XCWL1}}
    2 {driver_p XB1P driver_n XB1N
       cells {XRD3 XR20 XR21 XR22 XR23 XR24 XR25 XR26 XR27 XRD4}
       tail_p {XPC2 XT2E XT2P XY2D XY2E XY2F} tail_n {XT2C XY2A XY2B XY2C}
       caps {XCB2 XCW2 XCWL2}}
}
# the column select and its fifteen gate loads sit next to stage 1, so pc stays short
set front_p {XLP1 XLP2 XLP3 XLP4 XLP5 XLP6 XLP7 XLP8 XLP9 XLP10 XLP11 XLP12 XLP13 XLP14 XLP15
    XCS.XP1 XCS.XP2 XCS.XOP}
set front_n {XCS.XN1 XCS.XN2 XCS.XON XLN1 XLN2 XLN3 XLN4 XLN5 XLN6 XLN7 XLN8 XLN9 XLN10
    XLN11 XLN12 XLN13 XLN14 XLN15 XWD.XCL}
set output_p XB2P
set output_n XB2N
set common_caps {XCPC}
set cell_left {XPGL XPGR XPDL XPDR}
set cell_pullups {XPUL XPUR}
set taps_every 8

# rbl and the stage wordlines each share one track in both stages, so the stages see the same wire.
# The track above each is left empty along it, because neighbours added 20 to 30 fF to rbl and wlr.
set pinned_tracks {rbl1 0 rbl2 0 wlr1 2 wlr2 2}
set kept_clear {1 {rbl1 rbl2} 3 {wlr1 wlr2}}
set track_width 0.17
# supplies on drains, sources and taps go down to first-metal rails under the row, which keeps
# them away from the gate risers; gates on a supply use its channel track
set rails {vss vddp vdd}
set ports {start trim0 trim1 trim2 reset sae pre_b vddp vdd vss}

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
read_subckts [glob cells/replica_column.spice cells/replica_cell.spice \
    cells/column_select.spice cells/wordline_driver.spice]
flatten replica_column "" [dict create]

# Magic works in 5 nm units here; every coordinate below is in um
proc u {value} { return "[format %.3f $value]um" }
# Contacts are painted last, because metal painted over a contact replaces it.
set contacts {}
proc rect {layer x1 y1 x2 y2} {
    global contacts
    if {$layer in {psc nsc mcon via1 via2 via3}} {
        lappend contacts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc kind {device} {
    global devices
    set model [dict get $devices $device model]
    if {[string match *nfet* $model]} { return n }
    if {[string match *pfet* $model]} { return p }
    return c
}

# placement list: each item is {type name}; type is device, ptap, ntap or gap
set row {}
set placed [dict create]
proc add {type name} {
    global row placed
    lappend row [list $type $name]
    if {$type eq "device"} { dict set placed $name 1 }
}
proc add_pfet_group {names} {
    global devices taps_every
    set body [lindex [dict get $devices [lindex $names 0] nets] 3]
    set count 0
    add gap {}
    add ntap $body
    foreach name $names {
        add device $name
        if {[incr count] % $taps_every == 0 && $count < [llength $names]} { add ntap $body }
    }
    add gap {}
}
proc add_nfet_group {names} {
    global taps_every
    set count 0
    add ptap vss
    foreach name $names {
        add device $name
        if {[incr count] % $taps_every == 0} { add ptap vss }
    }
    if {$count % $taps_every != 0} { add ptap vss }
}

# every device not in a stage goes to the common section
set staged {}
dict for {stage plan} $stage_plan {
    lappend staged {*}[dict get $plan driver_p] {*}[dict get $plan driver_n]
    foreach cell [dict get $plan cells] {
        foreach part [concat $cell_left $cell_pullups] { lappend staged $cell.$part }
    }
    lappend staged {*}[dict get $plan tail_p] {*}[dict get $plan tail_n] {*}[dict get $plan caps]
}
lappend staged $output_p $output_n {*}$common_caps {*}$front_p {*}$front_n
set common_p {}
set common_n {}
foreach device [dict keys $devices] {
    if {$device in $staged} continue
    switch [kind $device] {
        p { lappend common_p $device }
        n { lappend common_n $device }
        c { error "capacitor $device has no place in the floorplan" }
    }
}

# common logic, then both stages, then the SAE driver
add_pfet_group $common_p
add_nfet_group $common_n
add_pfet_group $front_p
add_nfet_group $front_n
foreach cap $common_caps { add device $cap }

dict for {stage plan} $stage_plan {
    add_pfet_group [dict get $plan driver_p]
    add_nfet_group [dict get $plan driver_n]
    foreach {first second} [dict get $plan cells] {
        # a pair shares one well: first cell left to right, second mirrored
        foreach part $cell_left { add device $first.$part }
        set pullups {}
        foreach part $cell_pullups { lappend pullups $first.$part }
        foreach part [lreverse $cell_pullups] { lappend pullups $second.$part }
        add_pfet_group $pullups
        foreach part [lreverse $cell_left] { add device $second.$part }
        add ptap vss
    }
    add_pfet_group [dict get $plan tail_p]
    add_nfet_group [dict get $plan tail_n]
    foreach cap [dict get $plan caps] { add device $cap }
}
add_pfet_group [list $output_p]
add_nfet_group [list $output_n]

foreach device [dict keys $devices] {
    if {![dict exists $placed $device]} { error "$device is in the netlist but not in the floorplan" }
}

# geometry of the generators' output, measured on their cells (origin at the channel centre)
proc device_shape {device} {
    global devices drop_offset device_margin
    set params [dict get $devices $device params]
    set w [dict get $params w]
    set l [dict get $params l]
    set k [kind $device]
    if {$k eq "c"} {
        set half [expr {$w / 2 + 0.93 + 0.8}]
        return [dict create half $half w $w l $l]
    }
    set centre [expr {$k eq "n" ? -0.155 : -0.18}]
    set gate_rise [expr {$k eq "n" ? 0.275 : 0.32}]
    set contact [expr {$l / 2 + 0.145}]
    set drop [expr {max($contact, $drop_offset)}]
    set diff_half [expr {$l / 2 + 0.29}]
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
        default { return 0.5 }
    }
}

# x positions
set x 0.5
set positions {}
set previous 0
foreach item $row {
    set half [item_half $item]
    set x [expr {$x + $previous + $half}]
    lappend positions $x
    set previous $half
}
set row_end [expr {$x + $previous + 0.5}]

# drawing
drc off
cellname create replica_column
load replica_column
box values 0 0 0 0

proc place {cell x y} {
    load replica_column
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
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

# terminals: {net x y}; each rises on metal2 from y to its track, or falls to its rail
set terminals {}
set rail_terminals {}
set row_bottom -0.6
set well_boxes {}
set generated [dict create]

foreach item $row x $positions {
    lassign $item type name
    switch $type {
        gap {}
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
                lappend well_boxes [list $name [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]]
            }
        }
        device {
            set shape [device_shape $name]
            set params [dict get $devices $name params]
            set nets [dict get $devices $name nets]
            set model [dict get $devices $name model]
            set w [dict get $shape w]
            set l [dict get $shape l]
            if {[kind $name] eq "c"} {
                set key "$model $w $l"
                if {![dict exists $generated $key]} {
                    dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l]
                }
                set y [expr {-$l / 2 - 1.75}]
                set row_bottom [expr {min($row_bottom, $y - $l / 2 - 0.3)}]
                place [dict get $generated $key] $x $y
                lassign $nets top bottom
                # Both plates rise on metal4 to a via3 and via2 stack well above the plate; metal3 drawn
                # any nearer than 1.34 um to the cap fails capm.11 even where it is the plate's own.
                set island_y [expr {$y + $l / 2 + 1.75}]
                set top_x [expr {$x - 0.73}]
                set bottom_x [expr {$x + $w / 2 + 0.69}]
                rect m4 [expr {$top_x - 0.3}] $y [expr {$top_x + 0.3}] [expr {$island_y + 0.3}]
                rect m4 [expr {$bottom_x - 0.2}] $y [expr {$bottom_x + 0.3}] [expr {$island_y + 0.3}]
                foreach net [list $top $bottom] stack_x [list $top_x [expr {$bottom_x + 0.05}]] {
                    rect m3 [expr {$stack_x - 0.25}] [expr {$island_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$island_y + 0.25}]
                    rect via3 [expr {$stack_x - 0.16}] [expr {$island_y - 0.16}] [expr {$stack_x + 0.16}] [expr {$island_y + 0.16}]
                    rect via2 [expr {$stack_x - 0.14}] [expr {$island_y - 0.14}] [expr {$stack_x + 0.14}] [expr {$island_y + 0.14}]
                    rect m2 [expr {$stack_x - 0.14}] [expr {$island_y - 0.185}] [expr {$stack_x + 0.14}] [expr {$island_y + 0.185}]
                    lappend terminals [list $net $stack_x $island_y]
                }
                continue
            }
            set key "$model $w $l"
            if {![dict exists $generated $key]} {
                dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l \
                    guard 0 topc 1 botc 0]
            }
            # every gate contact on one line at y = 0, so the risers from the narrow devices stay short
            set lift [expr {-[dict get $shape gate_y]}]
            place [dict get $generated $key] $x $lift
            lassign $nets drain gate source body
            set y [expr {[dict get $shape centre] + $lift}]
            set contact [dict get $shape contact]
            set drop [dict get $shape drop]
            # drain on the left contact, source on the right; both step out clear of the gate via
            set row_bottom [expr {min($row_bottom, $y - $w / 2 - 0.35)}]
            foreach net [list $drain $source] side {-1 1} {
                set via_x [expr {$x + $side * $contact}]
                set drop_x [expr {$x + $side * $drop}]
                via1 $via_x $y
                if {$net in $rails} {
                    lappend rail_terminals [list $net $via_x $y]
                    continue
                }
                rect m2 [expr {min($via_x, $drop_x) - 0.13}] [expr {$y - 0.16}] \
                    [expr {max($via_x, $drop_x) + 0.13}] [expr {$y + 0.16}]
                lappend terminals [list $net $drop_x $y]
            }
            set gate_y 0
            # the gate's first-metal pad runs across, to stay clear of the drain and source strips
            via1 $x $gate_y 1
            lappend terminals [list $gate $x $gate_y]
            if {[kind $name] eq "p"} {
                set diff_half [dict get $shape diff_half]
                lappend well_boxes [list $body [expr {$x - $diff_half - 0.2}] [expr {$y - $w / 2 - 0.32}] \
                    [expr {$x + $diff_half + 0.2}] [expr {$gate_y + 0.2}]]
            }
        }
    }
}
load replica_column

# one n-well over each group of pfets and its tap
set group {}
proc flush_well {} {
    global group
    if {$group eq {}} return
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach well $group {
        lassign $well net a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell $x1 $y1 $x2 $y2
    set group {}
}
set last_x -1e9
foreach well [lsort -real -index 1 $well_boxes] {
    if {[lindex $well 1] > $last_x + 1.0} { flush_well }
    lappend group $well
    set last_x [lindex $well 3]
}
flush_well

# rails, each tied to its channel track at the left end
set rail_right 0
foreach terminal $rail_terminals {
    lassign $terminal net x y
    set rail_y [expr {$row_bottom - 0.6 - [lsearch $rails $net] * $pitch_track}]
    rect m2 [expr {$x - 0.13}] [expr {$rail_y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$rail_y - 0.13}] [expr {$x + 0.13}] [expr {$rail_y + 0.13}]
    set rail_right [expr {max($rail_right, $x)}]
}
foreach net $rails {
    set index [lsearch $rails $net]
    set rail_y [expr {$row_bottom - 0.6 - $index * $pitch_track}]
    set tie_x [expr {-0.4 - $index * 0.6}]
    rect m1 [expr {$tie_x - 0.2}] [expr {$rail_y - 0.13}] [expr {$rail_right + 0.2}] [expr {$rail_y + 0.13}]
    rect via1 [expr {$tie_x - 0.13}] [expr {$rail_y - 0.13}] [expr {$tie_x + 0.13}] [expr {$rail_y + 0.13}]
    lappend terminals [list $net $tie_x $rail_y]
}

# channel: one first-metal track per net, nets packed left to right
set channel_y 0
foreach terminal $terminals {
    set channel_y [expr {max($channel_y, [lindex $terminal 2] + 0.2)}]
}
set channel_y [expr {$channel_y + $channel_clearance}]

set spans [dict create]
foreach terminal $terminals {
    lassign $terminal net x y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] left right
        dict set spans $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set track_of [dict create]
set occupied [dict create]
dict for {net track} $pinned_tracks {
    dict set track_of $net $track
    dict lappend occupied $track [dict get $spans $net]
}
dict for {track nets} $kept_clear {
    foreach net $nets { dict lappend occupied $track [dict get $spans $net] }
}
set first_free 0
foreach {net span} [lsort -stride 2 -real -index {1 0} $spans] {
    if {[dict exists $track_of $net]} continue
    lassign $span left right
    set track $first_free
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
}

foreach contact $contacts {
    lassign $contact layer x1 y1 x2 y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# ports on their tracks, at the left end
set index 0
foreach port $ports {
    lassign [dict get $spans $port] left right
    set track_y [expr {$channel_y + [dict get $track_of $port] * $pitch_track}]
    box values [u [expr {$left - 0.2}]] [u [expr {$track_y - $track_width / 2}]] \
        [u [expr {$left + 0.2}]] [u [expr {$track_y + $track_width / 2}]]
    label $port c metal1
    port make [incr index]
    port use [expr {$port in {vdd vddp} ? "power" : ($port eq "vss" ? "ground" : "signal")}]
}

set tracks [expr {[tcl::mathfunc::max {*}[dict values $track_of]] + 1}]
puts "replica_column: [llength $row] items, [dict size $spans] nets on $tracks tracks, row [format %.2f $row_end] um"

# check and write
select top cell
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
