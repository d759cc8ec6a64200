# Spodix transmission gate layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]

# Strap a out to the left and b to the right, so they share no channel
set climb 0
start_cell tgate

# Place the NMOS pair over vss and the PMOS pair over vdd
place_rows {
    vss {{M1 nmos 2 0.3 1 a on b} {M3 nmos 1 0.3 1 b onb b}}
    vdd {{M2 pmos 6 0.2 1 a onb b} {M4 pmos 3 0.2 1 b on b}}
}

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
finish_cell tgate
quit -noprompt
