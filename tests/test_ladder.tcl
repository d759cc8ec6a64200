# Ladder tests

source [file join $root scripts ladder_fit.tcl]

# Ideal response of the derived set
lassign [fit::derive $fit::b1 $fit::b3] sections inputs set peaks
set realised [fit::realised $set]
check "ideal gain at 1 kHz" {abs([ladder::gain_db $realised 1000.0] + 3.01) < 0.01}
check "ideal gain at 4 kHz" {abs([ladder::gain_db $realised 4000.0] + 37.05) < 0.05}
check "prototype at 4 kHz" {abs([ladder::prototype_gain_db 4000.0] + 37.05) < 0.005}
check "numerator and denominator exact" {[lindex [ladder::prototype_error $set] 0] < 1e-9}
check "equal node swings" {abs([ladder::cabs [lindex [ladder::response $set 700.0] 0]]) < 1.01}

# Acceptance of the chosen set
lassign [ladder::accept $set] figures failures
check "chosen set accepted" {[llength $failures] == 0}

# A direct loop between OTA1 and OTA2 that brings det(I + A) to 0.4
set ill $set
set direct [dict get $ill direct]
set a12 [expr {[lindex $direct 0 1] / [lindex [dict get $ill cf] 0]}]
lset direct 1 0 [expr {0.6 / $a12 * [lindex [dict get $ill cf] 1]}]
dict set ill direct $direct
lassign [ladder::accept $ill draws 2] figures failures
check "ill-conditioned set refused" {[string match "*det(I + A) is 0.400*" $failures]}

# Heavy virtual-ground parasitics slow the phase-1 settling
set slow $set
dict set slow cpar {3000.0 3000.0 3000.0}
lassign [ladder::accept $slow draws 2] figures failures
check "slow set refused" {[string match "*slowest phase-1 mode*" $failures]}

# Self-loops that leave a coupling negative
check_error "wrong-signed coupling refused" {fit::sections 20.0 20.5} "*wrong sign*"
check_error "garbled set refused" {ladder::check_set [dict create cf {1 x 1} direct {} diff {} cpar {}]} "*not a non-negative number*"

# Poles of the prototype: a pair at 0.920 and 868 Hz, a real pole at 11/13
set poles [lsort -real -index 1 [ladder::poles $ladder::prototype_den]]
lassign $poles lower real upper
check "prototype pair magnitude" {abs(hypot([lindex $upper 0], [lindex $upper 1]) - 0.92040) < 1e-4 && abs(hypot([lindex $lower 0], [lindex $lower 1]) - 0.92040) < 1e-4}
check "prototype pair frequency" {abs(atan2([lindex $upper 1], [lindex $upper 0]) * 37790.0 / (2 * acos(-1.0)) - 868.1) < 0.2}
check "prototype real pole" {abs([lindex $real 0] - 11.0 / 13.0) < 1e-9 && abs([lindex $real 1]) < 1e-9}
check_error "poles refuse a denominator without a cubic term in z" {ladder::poles {1.0 1.0 0.0 0.0}} "*cubic*"
