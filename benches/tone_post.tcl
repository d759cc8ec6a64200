# Tone gain from the phase-1 samples

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts ladder.tcl]

lassign $argv frequency
if {![string is double -strict $frequency]} { error "usage: tone_post.tcl FREQUENCY" }

# Fit from 20 periods after the start to the end, with the free response at the
# prototype's poles. The complex pair rings near 870 Hz, close to the 1 kHz tone, so a
# fit that starts sooner cannot tell the two apart; from 20 periods on, windows of one
# tone period agree within a few hundredths of a dB (design notes, Tone fit).
measure::print [measure::tone_figures [file join $env(SIGNOFF_DIR) tone.dat] $frequency 0.2 0.53e-3 \
    [ladder::poles $ladder::prototype_den] start]
