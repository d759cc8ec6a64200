# Trim figures from the output samples

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts ladder.tcl]

set path [file join $env(SIGNOFF_DIR) trim.dat]
set poles [ladder::poles $ladder::prototype_den]

# Fit each offset window at the prototype's poles
# Windows count falling edges from release or done, with a tolerance in mV on the fit's
# residual and standard error. Free poles need some 40 periods a window, which 30 trim
# runs cannot afford.
measure::print [measure::trim_figures $path {
    offset_mv {done 2 10 3 0.3}
    offset_late_mv {done 4 8 3 0.3}
} 3 0.3 $poles]

# Fit the untrimmed window apart, for the stretch row
# The filter still rises from power-up there, and a large offset leaves the level too
# uncertain for the tolerance. A refused fit then leaves the stretch row without this
# sample, says why, and keeps the trimmed figures of the run.
if {[catch {measure::trim_figures $path {offset_before_mv {release -8 8 3 0.5}} 3 0.5 $poles} figures]} {
    puts "offset_before_mv not measured: $figures"
} else {
    measure::print [dict filter $figures key offset_before*]
}
