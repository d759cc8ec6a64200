# Spodix bias layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]
start_cell bias

# Place the reference, the PMOS copy and the three lines in columns
# Every NMOS is the OTA sink's own finger (8/1 um over 2/2 um), so the mirror ratios hold.
place_rows {
    vss {
        {MRB nmos 2 2 1 ref_mid ibias vss}
        {MMB nmos 2 2 1 copy_mid ibias vss}
        {MD1B nmos 2 2 1 line1_mid vb1 vss}
        {MD2B nmos 2 2 1 line2_mid vb2 vss}
        {MD3B nmos 2 2 1 line3_mid vb3 vss}}
    vss {
        {MRT nmos 8 1 1 ibias ibias ref_mid}
        {MMT nmos 8 1 1 pgate ibias copy_mid}
        {MD1T nmos 8 1 1 vb1 vb1 line1_mid}
        {MD2T nmos 8 1 1 vb2 vb2 line2_mid}
        {MD3T nmos 8 1 1 vb3 vb3 line3_mid}}
    vdd {
        {MP0 pmos 4 2 1 pgate pgate vdd}
        {MP1 pmos 4 2 1 vb1 pgate vdd}
        {MP2 pmos 4 2 1 vb2 pgate vdd}
        {MP3 pmos 4 2 1 vb3 pgate vdd}}
}

# Route the rows to trunks, capacitor nets rightmost
lassign [route_to_trunks {vb1 vb2 vb3 vss}] nets trunks_right

# Stack the decoupling capacitors right of the trunks
# Both feeds run on Metal5 and TopMetal1, above the Metal3 tracks that end at each trunk.
set size 20.0
set cap_left [expr {$trunks_right + 4.0}]
set cap_pitch [expr {$size + 4.0}]
for {set line 1} {$line <= 3} {incr line} {
    set cap_bottom [expr {($line - 1) * $cap_pitch}]
    box values [grid $cap_left] [grid $cap_bottom] [grid $cap_left] [grid $cap_bottom]
    magic::gencell sg13g2::cap_cmim CD$line w $size l $size
    writeall force [instance list celldef CD$line]

    # Feed the bottom plate from vss on a Metal5 strip
    set y [expr {$cap_bottom + 4.0}]
    set tx [dict get $trunk_x vss]
    rect metal4 [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
    via via4 $tx $y
    rect metal5 [expr {$tx - 0.5}] [expr {$y - 0.5}] [expr {$cap_left + 1.0}] [expr {$y + 0.5}]
    reach vss $y

    # Feed the top plate from its line through a TopVia1 on a Metal5 island
    set y [expr {$cap_bottom + $size - 4.0}]
    set tx [dict get $trunk_x vb$line]
    rect metal4 [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
    via via4 $tx $y
    set island_x [expr {$tx + 1.5}]
    rect metal5 [expr {$tx - 0.3}] [expr {$y - 0.6}] [expr {$island_x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$island_x - 0.31}] [expr {$y - 0.31}] [expr {$island_x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$island_x - 1.0}] [expr {$y - 1.0}] [expr {$cap_left + 6.0}] [expr {$y + 1.0}]
    reach vb$line $y
}

# Draw the trunks and write the cell
draw_trunks $nets {vdd vss ibias vb1 vb2 vb3}
finish_cell bias
quit -noprompt
