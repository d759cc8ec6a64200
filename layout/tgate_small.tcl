# Spodix small transmission gate layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout devices.tcl]

draw_tgate tgate_small 0.5 0.25 1.5 0.75
quit -noprompt
