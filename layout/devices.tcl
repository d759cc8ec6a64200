# Spodix layout procedures

# Rules used below, in um
set gap 1.0
set well_gap 1.8
set track_pitch 0.7
set track_width 0.3
set trunk_pitch 1.0
set channel_margin 2.2

# Drains and sources climb to a channel above each row, or with climb at 0 are
# strapped sideways by side_straps
set climb 1

# Nets joined by a track between their own stubs, with no trunk
set local_nets {}

# Start a cell in its own folder under build/layout
# Stale .mag files would be loaded and painted over, so the folder is emptied first.
proc start_cell {name} {
    global root
    set work [file join $root build layout $name]
    file delete -force $work
    file mkdir $work
    cd $work
    units microns
    snap internal
    drc off
    load $name -silent
}

# Write the cell, and its GDS beside the folder
proc finish_cell {name} {
    select top cell
    puts "$name bbox [box values]"
    save $name
    gds write [file join .. $name.gds]
    puts "wrote build/layout/$name.gds"
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Read label places and the bounding box of a generated device
proc device_pins {cell} {
    set scale 1.0
    set pins [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {double($a) / $b}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set pins $name [list [expr {$x * $scale / 100.0}] [expr {$y * $scale / 100.0}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set pins bbox [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale / 100.0}}]
        }
    }
    close $file
    return $pins
}

proc first_pin {pins names} {
    foreach name $names {
        if {[dict exists $pins $name]} { return [dict get $pins $name] }
    }
    error "no pin among $names"
}

# Generate one device at x, y and return its pins
# The kit's rule set puts the gate contact and the guard ring too close for the
# KLayout deck (M2.b, V1.b, pSD.i, pSD.j, M1.e), so both are moved out here.
proc generate {name type w l nf x y} {
    global climb
    # Strapped switches take Via1 on 30% of each strip, so that the drain and
    # source Metal2 face each other over less length.
    set cover [expr {$climb ? 100 : 30}]
    set guard_distance [expr {$w < 0.5 ? 0.7 : 0.4}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        guard 1 topc 0 botc 1 viagb 0 viagt 0 viasrc $cover viadrn $cover \
        gate_to_polycont 0.36 set_y_to_guard $guard_distance
    set cell [instance list celldef $name]
    if {![file exists $cell.mag]} { writeall force $cell }
    return [device_pins $cell]
}

# Measure the width of a device by generating it aside and deleting it
proc device_width {type w l nf} {
    global widths
    set key [list $type $w $l $nf]
    if {![info exists widths]} { set widths [dict create] }
    if {![dict exists $widths $key]} {
        set pins [generate probe $type $w $l $nf -500 -500]
        lassign [dict get $pins bbox] bx1 by1 bx2 by2
        dict set widths $key [expr {$bx2 - $bx1}]
        select cell probe
        delete
    }
    return [dict get $widths $key]
}

# Width of a row of devices, gaps included
proc row_width {bulk devices} {
    global gap well_gap
    set spacing [expr {$bulk eq "vdd" ? $well_gap : $gap}]
    set width [expr {-$spacing}]
    foreach device $devices {
        lassign $device name type w l nf
        set width [expr {$width + [device_width $type $w $l $nf] + $spacing}]
    }
    return $width
}

# Place one device with its lower left corner at x, y
# Strips alternate drain and source from the left, so even strips are drains.
proc place {name type w l nf x y drain gate source} {
    global row_up row_down row_right row_top climb
    set small [expr {$w < 0.5}]
    set pins [generate $name $type $w $l $nf $x $y]
    lassign [dict get $pins bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    set top [expr {$oy + $by2}]
    set bottom $y

    lassign [first_pin $pins {D D0}] dx strip_y
    set strip_y [expr {$oy + $strip_y}]
    lassign [first_pin $pins {S S1}] sx
    set gy [lindex [first_pin $pins {G G0}] 1]
    set pitch [expr {$sx - $dx}]

    # Drains and sources climb to the channel above
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$ox + $dx + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        set ys [expr {$top + 0.6}]
        if {$small} {
            # Minimum-width strips fall short of the Metal1 area rule (M1.d)
            rect metal1 [expr {$sx - 0.1}] [expr {$strip_y - 0.05}] [expr {$sx + 0.1}] [expr {$strip_y + 0.45}]
        }
        if {!$climb} {
            lappend row_up [list $net $sx $strip_y]
            continue
        }
        rect metal2 [expr {$sx - 0.1}] $strip_y [expr {$sx + 0.1}] [expr {$ys + 0.145}]
        via via2 $sx $ys
        rect metal3 [expr {$sx - 0.1}] [expr {$ys - 0.145}] [expr {$sx + 0.1}] [expr {$ys + 0.595}]
        via via3 $sx [expr {$ys + 0.45}]
        lappend row_up [list $net $sx [expr {$ys + 0.45}]]
    }

    # Gates drop to the channel below
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$ox + $dx + ($k + 0.5) * $pitch}]
        set yg [expr {$bottom - 0.9}]
        rect metal2 [expr {$gx - 0.1}] [expr {$yg - 0.145}] [expr {$gx + 0.1}] [expr {$oy + $gy}]
        via via2 $gx $yg
        rect metal3 [expr {$gx - 0.1}] [expr {$yg - 0.595}] [expr {$gx + 0.1}] [expr {$yg + 0.145}]
        via via3 $gx [expr {$yg - 0.45}]
        lappend row_down [list $gate $gx [expr {$yg - 0.45}]]
    }

    set row_right [expr {$x + $bx2 - $bx1}]
    if {$top > $row_top} { set row_top $top }
    return $row_right
}

# Lay out one row of devices on a shared bulk rail, with its two channels
# Each entry is: name type w l nf drain gate source.
proc row {y bulk devices {left 0.0}} {
    global row_up row_down row_right row_top rows gap well_gap
    set spacing [expr {$bulk eq "vdd" ? $well_gap : $gap}]
    set row_up {}
    set row_down {}
    set row_top $y
    set x $left
    foreach device $devices {
        lassign $device name type w l nf drain gate source
        set x [expr {[place $name $type $w $l $nf $x $y $drain $gate $source] + $spacing}]
    }
    lappend rows [dict create bottom $y top $row_top left $left right $row_right \
        up $row_up down $row_down bulk $bulk]
}

proc nets_of {stubs} {
    set nets {}
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Place rows of bulk net and devices from the bottom, leaving room for the channels
# With align at right, every row ends at the right edge of the widest row, so
# that the tracks of short rows stay short.
proc place_rows {layout_rows {align left}} {
    global rows channel_margin track_pitch
    set rows {}
    set y 0.0
    set widest 0.0
    if {$align eq "right"} {
        foreach {bulk devices} $layout_rows {
            set widest [expr {max($widest, [row_width $bulk $devices])}]
        }
    }
    foreach {bulk devices} $layout_rows {
        set left 0.0
        if {$align eq "right"} { set left [expr {$widest - [row_width $bulk $devices]}] }
        set gates {}
        foreach device $devices {
            set net [lindex $device 6]
            if {$net ni $gates} { lappend gates $net }
        }
        set y [expr {$y + $channel_margin + [llength $gates] * $track_pitch + 0.8}]
        puts "placing [llength $devices] devices at y = [grid $y]"
        row $y $bulk $devices $left
        set last [lindex $rows end]
        set y [expr {[dict get $last top] + $channel_margin + \
            [llength [nets_of [dict get $last up]]] * $track_pitch}]
    }
}

# List the rows' nets in the order met, with bulk nets last
proc row_nets {} {
    global rows local_nets
    set nets {}
    foreach r $rows {
        foreach net [concat [nets_of [dict get $r up]] [nets_of [dict get $r down]]] {
            if {$net ni $nets && $net ni $local_nets} { lappend nets $net }
        }
    }
    foreach r $rows {
        set net [dict get $r bulk]
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Give each net a metal4 trunk right of the widest row, and return the field's right edge
proc trunks {nets} {
    global rows trunk_x trunk_low trunk_high trunk_pitch
    set right 0.0
    foreach r $rows {
        if {[dict get $r right] > $right} { set right [dict get $r right] }
    }
    set trunk_x [dict create]
    set trunk_low [dict create]
    set trunk_high [dict create]
    set x [expr {$right + 3.0}]
    foreach net $nets {
        dict set trunk_x $net $x
        dict set trunk_low $net 1e9
        dict set trunk_high $net -1e9
        set x [expr {$x + $trunk_pitch}]
    }
    return $x
}

proc reach {net y} {
    global trunk_low trunk_high
    if {$y < [dict get $trunk_low $net]} { dict set trunk_low $net $y }
    if {$y > [dict get $trunk_high $net]} { dict set trunk_high $net $y }
}

# Run a metal3 track to the trunk and drop each stub onto it
proc channel {stubs base direction} {
    global trunk_x track_pitch track_width
    set index 0
    foreach net [nets_of $stubs] {
        set ty [expr {$base + $direction * $index * $track_pitch}]
        set local [expr {![dict exists $trunk_x $net]}]
        if {$local} {
            set tx -1e9
        } else {
            set tx [dict get $trunk_x $net]
        }
        set left $tx
        foreach stub $stubs {
            lassign $stub name sx sy
            if {$name ne $net} continue
            if {$sx < $left || $left == -1e9} { set left $sx }
            if {$local && $sx > $tx} { set tx $sx }
            if {$direction > 0} {
                rect metal4 [expr {$sx - 0.1}] [expr {$sy - 0.145}] [expr {$sx + 0.1}] [expr {$ty + 0.145}]
            } else {
                rect metal4 [expr {$sx - 0.1}] [expr {$ty - 0.145}] [expr {$sx + 0.1}] [expr {$sy + 0.145}]
            }
            via via3 $sx $ty
        }
        set half [expr {$track_width / 2.0}]
        rect metal3 [expr {$left - 0.2}] [expr {$ty - $half}] [expr {$tx + 0.2}] [expr {$ty + $half}]
        if {!$local} {
            via via3 $tx $ty
            reach $net $ty
        }
        incr index
    }
}

# Route every channel to the trunks
proc route_rows {} {
    global rows channel_margin
    foreach r $rows {
        channel [dict get $r down] [expr {[dict get $r bottom] - $channel_margin}] -1
        channel [dict get $r up] [expr {[dict get $r top] + $channel_margin}] 1
    }
}

# Bulk rails on Metal1 along the bottom of each row's guard rings
proc bulk_rails {} {
    global rows trunk_x
    foreach r $rows {
        set net [dict get $r bulk]
        set yr [dict get $r bottom]
        set tx [dict get $trunk_x $net]
        rect metal1 [expr {[dict get $r left] - 0.5}] [expr {$yr - 0.38}] [expr {$tx + 0.3}] [expr {$yr + 0.08}]
        via via1 $tx [expr {$yr - 0.15}]
        rect metal2 [expr {$tx - 0.1}] [expr {$yr - 0.295}] [expr {$tx + 0.1}] [expr {$yr + 0.445}]
        via via2 $tx [expr {$yr + 0.3}]
        rect metal3 [expr {$tx - 0.1}] [expr {$yr + 0.155}] [expr {$tx + 0.1}] [expr {$yr + 0.895}]
        via via3 $tx [expr {$yr + 0.75}]
        reach $net [expr {$yr + 0.75}]
    }
}

# Draw the trunks and label each port on its own
proc draw_trunks {nets ports} {
    global trunk_x trunk_low trunk_high
    foreach net $nets {
        set tx [dict get $trunk_x $net]
        set half [expr {$net in {vdd vss} ? 0.3 : 0.2}]
        set low [expr {[dict get $trunk_low $net] - 0.3}]
        set high [expr {[dict get $trunk_high $net] + 0.3}]
        rect metal4 [expr {$tx - $half}] $low [expr {$tx + $half}] $high
        if {$net in $ports} {
            box values [grid [expr {$tx - $half}]] [grid [expr {$high - 0.6}]] [grid [expr {$tx + $half}]] [grid $high]
            label $net n metal4
            port make
        }
    }
}

# Give a net a Metal4 trunk left of the rows
proc left_trunk {net x} {
    global trunk_x trunk_low trunk_high
    dict set trunk_x $net $x
    dict set trunk_low $net 1e9
    dict set trunk_high $net -1e9
}

# Strap drains and sources sideways on Metal2 to their trunks
# Each net of a row runs at the height of its highest strip centre, which keeps
# the strap clear of every gate contact below. A net whose trunk is on the left
# must own the leftmost strip and no other, or its strap would cross the others.
proc side_straps {} {
    global rows trunk_x
    foreach r $rows {
        set height [dict create]
        foreach stub [dict get $r up] {
            lassign $stub net sx sy
            if {![dict exists $height $net] || $sy > [dict get $height $net]} {
                dict set height $net $sy
            }
        }

        foreach stub [dict get $r up] {
            lassign $stub net sx sy
            set y [dict get $height $net]
            set tx [dict get $trunk_x $net]

            # Rise or fall to the strap
            rect metal2 [expr {$sx - 0.1}] [expr {min($sy, $y) - 0.1}] [expr {$sx + 0.1}] [expr {max($sy, $y) + 0.1}]

            # Run to the trunk and climb onto it
            set end [expr {$tx < $sx ? $tx - 0.145 : $tx + 0.145}]
            rect metal2 [expr {min($sx, $end)}] [expr {$y - 0.1}] [expr {max($sx, $end)}] [expr {$y + 0.1}]
            via via2 $tx $y
            rect metal3 [expr {$tx - 0.1}] [expr {$y - 0.145}] [expr {$tx + 0.1}] [expr {$y + 0.595}]
            via via3 $tx [expr {$y + 0.45}]
            reach $net [expr {$y + 0.45}]
        }
    }
}

# Route only the gate channels below each row
proc route_gates {} {
    global rows channel_margin
    foreach r $rows {
        channel [dict get $r down] [expr {[dict get $r bottom] - $channel_margin}] -1
    }
}

# Give each net of the rows a trunk, the given nets leftmost and rightmost, and
# route the rows
proc route_to_trunks {rightmost {leftmost {}}} {
    set nets [row_nets]
    foreach net $rightmost {
        set nets [lsearch -all -inline -not -exact $nets $net]
        lappend nets $net
    }
    foreach net [lreverse $leftmost] {
        set nets [lsearch -all -inline -not -exact $nets $net]
        set nets [linsert $nets 0 $net]
    }
    set right [trunks $nets]

    puts "routing [llength $nets] nets"
    route_rows
    bulk_rails
    return [list $nets $right]
}

# Draw a transmission gate with half-width dummies on b
# a is strapped out to the left and b to the right, so that they share no channel.
proc draw_tgate {cell nmos_width nmos_dummy pmos_width pmos_dummy} {
    global climb
    set climb 0
    start_cell $cell

    # Place the NMOS pair over vss and the PMOS pair over vdd
    place_rows [list \
        vss [list [list M1 nmos $nmos_width 0.3 1 a on b] [list M3 nmos $nmos_dummy 0.3 1 b onb b]] \
        vdd [list [list M2 pmos $pmos_width 0.2 1 a onb b] [list M4 pmos $pmos_dummy 0.2 1 b on b]]]

    # Put a left of the rows and b first in the field on the right
    set nets {b vss on onb vdd}
    trunks $nets
    left_trunk a -1.5
    lappend nets a

    # Route and write the cell
    route_gates
    side_straps
    bulk_rails
    draw_trunks $nets {a b on onb vdd vss}
    finish_cell $cell
}
