# Spodix OTA core layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]
start_cell ota

# DAC stacks, lower device first
# Each unit is two 0.5/10 um devices in series, drawn side by side with the leg
# on the right, next to the trunks. Every drain and source may swap in LVS.
proc stack {name net source} {
    set middle [string tolower [string range $name 1 end]]
    return [list \
        [list ${name}B nmos 0.6 10 1 $source vb $middle] \
        [list ${name}A nmos 0.6 10 1 $middle vb $net]]
}

proc dac_row {series stacks} {
    set devices [list $series]
    foreach {name net source} $stacks {
        lappend devices {*}[stack $name $net $source]
    }
    return $devices
}

set local_nets {u5_0 u5_1 u5_2 u5_3 u4_0 u4_1 l3 l2 l1 l0 lh lt}

# Place the units of the MSB and bit 4 about the ladder's rows
set layout_rows [list \
    vss [dac_row {MS3 nmos 0.6 10 1 ladder2 vb vss} \
        {MU5_0 leg5 vss MU4_0 leg4 vss MU5_1 leg5 vss}] \
    vss [dac_row {MS2 nmos 0.6 10 1 ladder1 vb ladder2} \
        {ML3 leg3 vss ML2 leg2 ladder2 ML1 leg1 ladder1}] \
    vss [dac_row {MS0 nmos 0.6 10 1 ladder_half vb ladder0} \
        {MU5_2 leg5 vss MU4_1 leg4 vss MU5_3 leg5 vss}] \
    vss [dac_row {MS1 nmos 0.6 10 1 ladder0 vb ladder1} \
        {ML0 leg0 ladder0 MLH leg_half ladder_half MLT mid_p ladder_half}] \
]

# Place the steering switches next to the input pair
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list MN$bit nmos 0.5 0.5 1 mid_n t$bit leg$bit]
    lappend switches [list MP$bit nmos 0.5 0.5 1 mid_p t${bit}_b leg$bit]
}
lappend switches {MNH nmos 0.5 0.5 1 mid_n th_b leg_half} \
    {MPH nmos 0.5 0.5 1 mid_p th leg_half}
lappend layout_rows vss $switches

# Place the common-centroid input pair, bottom then top
lappend layout_rows vss [list \
    {DBL nmos 2 1 1 vss vss vss} \
    {M1BL nmos 2 1 1 mid_p inp tail} \
    {M2BL nmos 2 1 1 mid_n inn tail} \
    {M2BR nmos 2 1 1 mid_n inn tail} \
    {M1BR nmos 2 1 1 mid_p inp tail} \
    {DBR nmos 2 1 1 vss vss vss}]
lappend layout_rows vss [list \
    {DTL nmos 8 1 1 vss vss vss} \
    {M1TL nmos 8 1 1 stage1 inp mid_p} \
    {M2TL nmos 8 1 1 mirror inn mid_n} \
    {M2TR nmos 8 1 1 mirror inn mid_n} \
    {M1TR nmos 8 1 1 stage1 inp mid_p} \
    {DTR nmos 8 1 1 vss vss vss}]

# Place the tail, the sink and the bit inverters' NMOS
set sinks [list \
    {MTT nmos 8 1 2 tail vb tail_mid} \
    {MTB nmos 2 2 2 tail_mid vb vss} \
    {M7T nmos 8 1 6 out vb sink_mid} \
    {M7B nmos 2 2 6 sink_mid vb vss}]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend sinks [list MIN$bit nmos 0.15 0.13 1 t${bit}_b t$bit vss]
}
lappend sinks {MINH nmos 0.15 0.13 1 th_b th vss}
lappend layout_rows vss $sinks

set pmos [list \
    {M3 pmos 2 2 1 mirror mirror vdd} \
    {M4 pmos 2 2 1 stage1 mirror vdd} \
    {M6 pmos 8 0.5 3 out stage1 vdd}]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend pmos [list MIP$bit pmos 0.3 0.13 1 t${bit}_b t$bit vdd]
}
lappend pmos {MIPH pmos 0.3 0.13 1 th_b th vdd}
lappend layout_rows vdd $pmos

# Place the rows against the trunks and route them, the core's nets nearest
place_rows $layout_rows right
lassign [route_to_trunks {} {mid_p out mid_n stage1 mirror leg5 leg4 leg3 leg2 leg1 leg0 leg_half tail inp inn}] \
    nets trunks_right

# Miller capacitor right of the trunks, bottom plate on out, top plate on mid_p
# Both feeds leave their trunks on Metal5 and TopMetal1, above every track.
set pair [lindex $rows 5]
set y_mid [expr {[dict get $pair bottom] + 1.0}]
set y_out [expr {$y_mid + 8.0}]
set cap_left [expr {$trunks_right + 4.0}]
set cap_y [expr {$y_mid - 4.0}]
box values [grid $cap_left] [grid $cap_y] [grid $cap_left] [grid $cap_y]
magic::gencell sg13g2::cap_cmim CC w 24 l 24
writeall force [instance list celldef CC]

# Feed the bottom plate from out on a Metal5 strip
set tx [dict get $trunk_x out]
rect metal4 [expr {$tx - 0.3}] [expr {$y_out - 0.3}] [expr {$tx + 0.3}] [expr {$y_out + 0.3}]
via via4 $tx $y_out
rect metal5 [expr {$tx - 0.5}] [expr {$y_out - 0.5}] [expr {$cap_left + 1.0}] [expr {$y_out + 0.5}]
reach out $y_out

# Feed the top plate from mid_p through a TopVia1 on a Metal5 island
set tx [dict get $trunk_x mid_p]
rect metal4 [expr {$tx - 0.3}] [expr {$y_mid - 0.3}] [expr {$tx + 0.3}] [expr {$y_mid + 0.3}]
via via4 $tx $y_mid
set island_x [expr {$tx + 1.5}]
rect metal5 [expr {$tx - 0.3}] [expr {$y_mid - 0.6}] [expr {$island_x + 0.6}] [expr {$y_mid + 0.6}]
rect via5 [expr {$island_x - 0.31}] [expr {$y_mid - 0.31}] [expr {$island_x + 0.31}] [expr {$y_mid + 0.31}]
rect metal6 [expr {$island_x - 1.0}] [expr {$y_mid - 1.0}] [expr {$cap_left + 6.0}] [expr {$y_mid + 1.0}]
reach mid_p $y_mid

# Draw the trunks and write the cell
draw_trunks $nets {vdd vss vb inp inn out t0 t1 t2 t3 t4 t5 th}
finish_cell ota
quit -noprompt
