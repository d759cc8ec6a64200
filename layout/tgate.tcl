# Spodix transmission gate layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]

draw_tgate tgate 2 1 6 3
quit -noprompt
