# Spodix OTA core layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]
start_cell ota

# Devices, row by row from the bottom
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
        {DLL nmos 0.5 20 1 vss vss vss} \
        {MU5_0 nmos 0.5 20 1 leg5 vb vss} \
        {MU4_0 nmos 0.5 20 1 leg4 vb vss} \
        {MU5_1 nmos 0.5 20 1 leg5 vb vss} \
        {ML3 nmos 0.5 20 1 leg3 vb vss} \
        {ML2 nmos 0.5 20 1 leg2 vb ladder2} \
        {ML1 nmos 0.5 20 1 leg1 vb ladder1} \
        {ML0 nmos 0.5 20 1 leg0 vb ladder0} \
        {MLH nmos 0.5 20 1 leg_half vb ladder_half} \
        {MLT nmos 0.5 20 1 mid_p vb ladder_half} \
        {MU5_2 nmos 0.5 20 1 leg5 vb vss} \
        {MU4_1 nmos 0.5 20 1 leg4 vb vss} \
        {MU5_3 nmos 0.5 20 1 leg5 vb vss} \
        {DLR nmos 0.5 20 1 vss vss vss}] \
    vss [list \
        {MS3 nmos 0.5 20 2 ladder2 vb vss} \
        {MS2 nmos 0.5 20 2 ladder1 vb ladder2} \
        {MS1 nmos 0.5 20 2 ladder0 vb ladder1} \
        {MS0 nmos 0.5 20 2 ladder_half vb ladder0}] \
]

# Steering switches and bit inverters
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list MN$bit nmos 0.5 0.5 1 mid_n t$bit leg$bit]
    lappend switches [list MP$bit nmos 0.5 0.5 1 mid_p t${bit}_b leg$bit]
    lappend switches [list MIN$bit nmos 0.15 0.13 1 t${bit}_b t$bit vss]
}
lappend switches {MNH nmos 0.5 0.5 1 mid_n th_b leg_half} \
    {MPH nmos 0.5 0.5 1 mid_p th leg_half} \
    {MINH nmos 0.15 0.13 1 th_b th vss}
lappend layout_rows vss $switches

set pmos [list \
    {M3 pmos 2 2 1 mirror mirror vdd} \
    {M4 pmos 2 2 1 stage1 mirror vdd} \
    {M6 pmos 4 0.5 6 out stage1 vdd}]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend pmos [list MIP$bit pmos 0.3 0.13 1 t${bit}_b t$bit vdd]
}
lappend pmos {MIPH pmos 0.3 0.13 1 th_b th vdd}
lappend layout_rows vdd $pmos

# Place the rows and route them to trunks, capacitor nets rightmost
place_rows $layout_rows
lassign [route_to_trunks {mid_p out}] nets trunks_right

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

# Draw the trunks and write the cell
draw_trunks $nets {vdd vss vb inp inn out t0 t1 t2 t3 t4 t5 th}
finish_cell ota
quit -noprompt
