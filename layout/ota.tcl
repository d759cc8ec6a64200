# Spodix OTA core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
foreach old [glob -nocomplain -directory $build *.mag *.gds] { file delete $old }
cd $build

units microns
snap internal
drc off
load ota -silent

# Rules used below, in um
set gap 1.0
set well_gap 1.8
set track_pitch 0.7
set track_width 0.3
set trunk_pitch 1.0
set channel_margin 2.2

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

# Place one device with its lower left corner at x, y
# Strips alternate drain and source from the left, so even strips are drains.
# The kit's rule set puts the gate contact and the guard ring too close for the
# KLayout deck (M2.b, V1.b, pSD.i, pSD.j, M1.e), so both are moved out here.
proc place {name type w l nf x y drain gate source} {
    global row_up row_down row_right row_top
    set small [expr {$w < 0.5}]
    set guard_distance [expr {$small ? 0.7 : 0.4}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        guard 1 topc 0 botc 1 viagb 0 viagt 0 \
        gate_to_polycont 0.36 set_y_to_guard $guard_distance
    set cell [instance list celldef $name]
    if {![file exists $cell.mag]} { writeall force $cell }
    set pins [device_pins $cell]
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
proc row {y bulk devices} {
    global row_up row_down row_right row_top rows gap well_gap
    set spacing [expr {$bulk eq "vdd" ? $well_gap : $gap}]
    set row_up {}
    set row_down {}
    set row_top $y
    set x 0.0
    foreach device $devices {
        lassign $device name type w l nf drain gate source
        set x [expr {[place $name $type $w $l $nf $x $y $drain $gate $source] + $spacing}]
    }
    lappend rows [dict create bottom $y top $row_top right $row_right \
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

# Devices, row by row from the bottom
set rows {}
set layout_rows [list \
    vss [list \
        {MTT nmos 8 1 2 tail vb tail_mid} \
        {MTB nmos 2 2 2 tail_mid vb vss} \
        {M7T nmos 8 1 6 out vb sink_mid} \
        {M7B nmos 2 2 6 sink_mid vb vss}] \
    vss [list \
        {DBL nmos 2 1 1 vss vss vss} \
        {M1BL nmos 2 1 1 mid_p inp tail} \
        {M2BL nmos 2 1 1 mid_n inn tail} \
        {M2BR nmos 2 1 1 mid_n inn tail} \
        {M1BR nmos 2 1 1 mid_p inp tail} \
        {DBR nmos 2 1 1 vss vss vss}] \
    vss [list \
        {DTL nmos 8 1 1 vss vss vss} \
        {M1TL nmos 8 1 1 stage1 inp mid_p} \
        {M2TL nmos 8 1 1 mirror inn mid_n} \
        {M2TR nmos 8 1 1 mirror inn mid_n} \
        {M1TR nmos 8 1 1 stage1 inp mid_p} \
        {DTR nmos 8 1 1 vss vss vss}] \
    vss [list \
        {DLL nmos 1 8 1 vss vss vss} \
        {ML5 nmos 1 8 1 leg5 vb vss} \
        {ML4 nmos 1 8 1 leg4 vb ladder4} \
        {ML3 nmos 1 8 1 leg3 vb ladder3} \
        {ML2 nmos 1 8 1 leg2 vb ladder2} \
        {ML1 nmos 1 8 1 leg1 vb ladder1} \
        {ML0 nmos 1 8 1 leg0 vb ladder0} \
        {MLT nmos 1 8 1 mid_p vb ladder0} \
        {DLR nmos 1 8 1 vss vss vss}] \
    vss [list \
        {MS5 nmos 1 8 2 ladder4 vb vss} \
        {MS4 nmos 1 8 2 ladder3 vb ladder4} \
        {MS3 nmos 1 8 2 ladder2 vb ladder3} \
        {MS2 nmos 1 8 2 ladder1 vb ladder2} \
        {MS1 nmos 1 8 2 ladder0 vb ladder1}] \
]

# Steering switches and bit inverters
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list MN$bit nmos 0.5 0.5 1 mid_n t$bit leg$bit]
    lappend switches [list MP$bit nmos 0.5 0.5 1 mid_p t${bit}_b leg$bit]
    lappend switches [list MIN$bit nmos 0.15 0.13 1 t${bit}_b t$bit vss]
}
lappend layout_rows vss $switches

set pmos [list \
    {M3 pmos 2 2 1 mirror mirror vdd} \
    {M4 pmos 2 2 1 stage1 mirror vdd} \
    {M6 pmos 4 0.5 6 out stage1 vdd}]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend pmos [list MIP$bit pmos 0.3 0.13 1 t${bit}_b t$bit vdd]
}
lappend layout_rows vdd $pmos

# Place the rows, leaving room for each row's two channels
set y 0.0
foreach {bulk devices} $layout_rows {
    set gates {}
    foreach device $devices {
        set net [lindex $device 6]
        if {$net ni $gates} { lappend gates $net }
    }
    set y [expr {$y + $channel_margin + [llength $gates] * $track_pitch + 0.8}]
    puts "placing [llength $devices] devices at y = [grid $y]"
    row $y $bulk $devices
    set last [lindex $rows end]
    set y [expr {[dict get $last top] + $channel_margin + \
        [llength [nets_of [dict get $last up]]] * $track_pitch}]
}

# One metal4 trunk for each net, right of the widest row
set right 0.0
foreach r $rows {
    if {[dict get $r right] > $right} { set right [dict get $r right] }
}
set nets {}
foreach r $rows {
    foreach net [concat [nets_of [dict get $r up]] [nets_of [dict get $r down]]] {
        if {$net ni $nets} { lappend nets $net }
    }
}
foreach net {mid_p out} {
    set nets [lsearch -all -inline -not -exact $nets $net]
    lappend nets $net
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
set trunks_right $x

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
        set tx [dict get $trunk_x $net]
        set left $tx
        foreach stub $stubs {
            lassign $stub name sx sy
            if {$name ne $net} continue
            if {$sx < $left} { set left $sx }
            if {$direction > 0} {
                rect metal4 [expr {$sx - 0.1}] [expr {$sy - 0.145}] [expr {$sx + 0.1}] [expr {$ty + 0.145}]
            } else {
                rect metal4 [expr {$sx - 0.1}] [expr {$ty - 0.145}] [expr {$sx + 0.1}] [expr {$sy + 0.145}]
            }
            via via3 $sx $ty
        }
        set half [expr {$track_width / 2.0}]
        rect metal3 [expr {$left - 0.2}] [expr {$ty - $half}] [expr {$tx + 0.2}] [expr {$ty + $half}]
        via via3 $tx $ty
        reach $net $ty
        incr index
    }
}

puts "routing [llength $nets] nets"
foreach r $rows {
    channel [dict get $r down] [expr {[dict get $r bottom] - $channel_margin}] -1
    channel [dict get $r up] [expr {[dict get $r top] + $channel_margin}] 1
}

# Bulk rails on Metal1 along the bottom of each row's guard rings
foreach r $rows {
    set net [dict get $r bulk]
    set yr [dict get $r bottom]
    set tx [dict get $trunk_x $net]
    rect metal1 -0.5 [expr {$yr - 0.38}] [expr {$tx + 0.3}] [expr {$yr + 0.08}]
    via via1 $tx [expr {$yr - 0.15}]
    rect metal2 [expr {$tx - 0.1}] [expr {$yr - 0.295}] [expr {$tx + 0.1}] [expr {$yr + 0.445}]
    via via2 $tx [expr {$yr + 0.3}]
    rect metal3 [expr {$tx - 0.1}] [expr {$yr + 0.155}] [expr {$tx + 0.1}] [expr {$yr + 0.895}]
    via via3 $tx [expr {$yr + 0.75}]
    reach $net [expr {$yr + 0.75}]
}

# Miller capacitor right of the trunks, bottom plate on out, top plate on mid_p
# Both feeds cross the trunks inside the first row's band, where no track runs.
set band [lindex $rows 0]
set band_bottom [dict get $band bottom]
set band_height [expr {[dict get $band top] - $band_bottom}]
set y_out [expr {$band_bottom + 0.3 * $band_height}]
set y_mid [expr {$band_bottom + 0.75 * $band_height}]
set cap_x [expr {$trunks_right + 8.0}]
set cap_y [expr {($y_out + $y_mid) / 2.0 - 12.6}]
box values [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
magic::gencell sg13g2::cap_cmim CC w 24 l 24
writeall force [instance list celldef CC]
set cap_left $cap_x

proc cap_feed {net y x_drop} {
    global trunk_x
    set tx [dict get $trunk_x $net]
    rect metal3 [expr {$tx - 0.2}] [expr {$y - 0.15}] [expr {$x_drop + 0.2}] [expr {$y + 0.15}]
    via via3 $tx $y
    via via3 $x_drop $y
    rect metal4 [expr {$x_drop - 0.3}] [expr {$y - 0.3}] [expr {$x_drop + 0.3}] [expr {$y + 0.3}]
    via via4 $x_drop $y
    reach $net $y
}

# Bottom plate: a Metal5 tab out of the plate's left edge
set tab_x [expr {$cap_left - 2.0}]
cap_feed out $y_out $tab_x
rect metal5 [expr {$tab_x - 0.5}] [expr {$y_out - 0.5}] [expr {$cap_left + 1.0}] [expr {$y_out + 0.5}]

# Top plate: TopMetal1 out to a TopVia1 on a Metal5 island clear of the plate
set island_x [expr {$cap_left - 5.0}]
cap_feed mid_p $y_mid [expr {$island_x - 1.5}]
rect metal5 [expr {$island_x - 1.8}] [expr {$y_mid - 0.6}] [expr {$island_x + 0.6}] [expr {$y_mid + 0.6}]
rect via5 [expr {$island_x - 0.31}] [expr {$y_mid - 0.31}] [expr {$island_x + 0.31}] [expr {$y_mid + 0.31}]
rect metal6 [expr {$island_x - 1.0}] [expr {$y_mid - 1.0}] [expr {$cap_left + 6.0}] [expr {$y_mid + 1.0}]

# Trunks, with a port label on each port's trunk
foreach net $nets {
    set tx [dict get $trunk_x $net]
    set half [expr {$net in {vdd vss} ? 0.3 : 0.2}]
    set low [expr {[dict get $trunk_low $net] - 0.3}]
    set high [expr {[dict get $trunk_high $net] + 0.3}]
    rect metal4 [expr {$tx - $half}] $low [expr {$tx + $half}] $high
    if {$net in {vdd vss vb inp inn out t0 t1 t2 t3 t4 t5}} {
        box values [grid [expr {$tx - $half}]] [grid [expr {$high - 0.6}]] [grid [expr {$tx + $half}]] [grid $high]
        label $net n metal4
        port make
    }
}

# Write the cell and its GDS
select top cell
puts "ota bbox [box values]"
save ota
gds write ota.gds
puts "wrote build/layout/ota.gds"
quit -noprompt
