# Trim figures from the output samples

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts ladder.tcl]

# Fit each offset window at the prototype's poles
# Windows count falling edges from release or done, with a tolerance in mV on the fit's
# residual and standard error. Free poles need some 40 periods a window, which 30 trim
# runs cannot afford. The untrimmed window is looser, because the filter still rings
# from power-up there.
measure::print [measure::trim_figures [file join $env(SIGNOFF_DIR) trim.dat] {
    offset_before_mv {release -8 8 3 0.5}
    offset_mv {done 2 10 3 0.3}
    offset_late_mv {done 4 8 3 0.3}
} 3 0.3 [ladder::poles $ladder::prototype_den]]
