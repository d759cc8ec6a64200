# Comparator threshold tests

source [file join $root scripts comparator.tcl]
source [file join $here cases comparator_waveforms.tcl]

proc figure {figures name {index 0}} {
    set values {}
    foreach {key value} $figures {
        if {$key eq $name} { lappend values $value }
    }
    lindex $values $index
}

set path [file join $scratch comparator.dat]

# Known threshold, no hysteresis
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.37 0.37
set figures [comparator::figures $path 1.2]
check "threshold on the rising sweep" {abs([figure $figures cmp_threshold_mv 0] - 0.45) < 1e-6}
check "threshold on the falling sweep" {abs([figure $figures cmp_threshold_mv 1] - 0.45) < 1e-6}
check "resolution is half a step" {abs([figure $figures cmp_resolution_mv] - 0.15) < 1e-6}
check "two thresholds printed" {[llength [lsearch -all $figures cmp_threshold_mv]] == 2}
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] -0.74 -0.74
set figures [comparator::figures $path 1.2]
check "negative threshold keeps its sign" {abs([figure $figures cmp_threshold_mv 0] + 0.75) < 1e-6 && abs([figure $figures cmp_threshold_mv 1] + 0.75) < 1e-6}

# Hysteresis, rising sweep first whichever way the sweep starts
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.5 -0.4
set figures [comparator::figures $path 1.2]
check "hysteresis, sweep starting low" {abs([figure $figures cmp_threshold_mv 0] - 0.45) < 1e-6 && abs([figure $figures cmp_threshold_mv 1] + 0.45) < 1e-6}
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3 down] 0.5 -0.4
set figures [comparator::figures $path 1.2]
check "hysteresis, sweep starting high" {abs([figure $figures cmp_threshold_mv 0] - 0.45) < 1e-6 && abs([figure $figures cmp_threshold_mv 1] + 0.45) < 1e-6}

# Largest kick with its sign, in both orders
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.37 0.37 -1.0 0.5 {3 1.6 7 -1.2}
set figures [comparator::figures $path 1.2]
check "largest kick is positive" {abs([figure $figures cmp_kickback_mv] - 1.6) < 1e-6}
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.37 0.37 -1.0 0.5 {3 1.6 7 -1.9}
set figures [comparator::figures $path 1.2]
check "largest kick is negative" {abs([figure $figures cmp_kickback_mv] + 1.9) < 1e-6}
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.37 0.37 -1.0 0.7
set figures [comparator::figures $path 1.2]
check "kick at the strobe" {abs([figure $figures cmp_kickback_mv] + 1.0) < 1e-6}
check "kick at precharge" {abs([figure $figures cmp_kickback_precharge_mv] - 0.7) < 1e-6}

# Runs that must fail
check_error "refuses a missing file" {comparator::figures [file join $scratch none.dat] 1.2} "*no waveform*"
check_error "refuses a garbled file" {comparator::figures [file join $here cases garbled.dat] 1.2} "*expected 8 numbers*"
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 2.1 2.1
check_error "refuses a threshold outside the sweep" {comparator::figures $path 1.2} "*never changed on the rise sweep*"
cases::comparator_sweep $path {-0.3 0.0 0.6 0.3 0.6 0.3 0.0} 0.45 0.45
check_error "refuses two changes on one sweep" {comparator::figures $path 1.2} "*more than once*"
cases::comparator_sweep $path {-0.6 -0.3 0.0 0.0 0.3} -0.1 0.2 -1.0 0.5 {} 1.2
check_error "refuses a change without an input step" {comparator::figures $path 1.2} "*no change of the input*"
cases::comparator_sweep $path [cases::comparator_levels -1.5 1.5 0.3] 0.37 0.37 -1.0 0.5 {} 0.6
check_error "refuses an undecided q" {comparator::figures $path 1.2} "*undecided*"
cases::comparator_sweep $path {0.3 0.6 0.9 0.6 0.3} -2.0 -2.0
check_error "refuses q rising as the input falls" {comparator::thresholds {{1 -0.3 0} {2 -0.6 1} {3 0.3 0}}} "*against the input*"
check_error "refuses a sweep without a change" {comparator::figures $path 1.2} "*never changed*"
