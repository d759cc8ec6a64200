# Spodix small transmission gate layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]

# Double the track pitch, so that the a and b tracks couple less across the open switch
set track_pitch 1.4
start_cell tgate_small

# Place the NMOS pair over vss and the PMOS pair over vdd
place_rows {
    vss {{M1 nmos 0.5 0.3 1 a on b} {M3 nmos 0.25 0.3 1 b onb b}}
    vdd {{M2 pmos 1.5 0.2 1 b onb a} {M4 pmos 0.75 0.2 1 b on b}}
}

# Keep the a and b trunks apart, with the quiet nets between them
set nets {a vss on onb vdd b}
trunks $nets

# Route and write the cell
route_rows
bulk_rails
draw_trunks $nets {a b on onb vdd vss}
finish_cell tgate_small
quit -noprompt
