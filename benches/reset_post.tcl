# Output after a reset in the search

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts ladder.tcl]

# Fit periods 3 to 11 after the reset at the prototype's poles, within 0.3 mV
measure::print [measure::recovery_figures [file join $env(SIGNOFF_DIR) reset.dat] {reset 3 9 0.3} \
    [ladder::poles $ladder::prototype_den]]
