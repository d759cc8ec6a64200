# Synthetic comparator sweeps for the measurement tests

namespace eval cases {}

# Write a sweep as ngspice wrdata does: v(clk) v(tap) v(vcm) v(q), one strobe a period.
# levels are tap inputs in mV, one a strobe; q rises above rise_mv while low and
# falls below fall_mv while high. kicks maps a strobe index to its tap kick in mV at
# the rising edge (default eval_mv); the falling edge kicks by precharge_mv.
proc cases::comparator_sweep {path levels rise_mv fall_mv {eval_mv -1.0} {precharge_mv 0.5} {kicks {}} {q_high 1.2}} {
    set vdd 1.2
    set vcm 0.6
    set period 10e-6
    set rows {}
    set q 0
    set previous_q 0
    set count [llength $levels]
    for {set k 0} {$k < $count} {incr k} {
        set level [lindex $levels $k]
        set next [expr {$k + 1 < $count ? [lindex $levels [expr {$k + 1}]] : $level}]
        set previous_q $q
        if {$q} {
            set q [expr {$level > $fall_mv}]
        } else {
            set q [expr {$level > $rise_mv}]
        }
        set kick [expr {[dict exists $kicks $k] ? [dict get $kicks $k] : $eval_mv}]
        set rise [expr {$period / 2 + $k * $period}]
        set fall [expr {($k + 1) * $period}]
        set old_q [expr {$previous_q ? $q_high : 0.0}]
        set new_q [expr {$q ? $q_high : 0.0}]

        # Strobe, decision and kick
        lappend rows [list [expr {$rise - 1e-6}] 0.0 $level $old_q]
        lappend rows [list $rise 0.0 $level $old_q]
        lappend rows [list [expr {$rise + 2e-9}] $vdd [expr {$level + $kick / 2}] $old_q]
        lappend rows [list [expr {$rise + 3e-9}] $vdd [expr {$level + $kick}] $new_q]
        lappend rows [list [expr {$rise + 100e-9}] $vdd $level $new_q]

        # Next input level, then precharge
        lappend rows [list [expr {$rise + 2e-6}] $vdd $level $new_q]
        lappend rows [list [expr {$rise + 3e-6}] $vdd $next $new_q]
        lappend rows [list $fall $vdd $next $new_q]
        lappend rows [list [expr {$fall + 2e-9}] 0.0 [expr {$next + $precharge_mv}] $new_q]
        lappend rows [list [expr {$fall + 100e-9}] 0.0 $next $new_q]
    }

    set handle [open $path w]
    foreach row $rows {
        lassign $row t clk tap q
        set tap [expr {$vcm + 1e-3 * $tap}]
        puts $handle [format " %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $t $clk $t $tap $t $vcm $t $q]
    }
    close $handle
}

# Tap levels from low to high and back, step_mv apart
proc cases::comparator_levels {low_mv high_mv step_mv {start up}} {
    set up {}
    for {set level $low_mv} {$level <= $high_mv + 1e-9} {set level [expr {$level + $step_mv}]} {
        lappend up $level
    }
    if {$start eq "up"} {
        return [concat $up [lreverse [lrange $up 0 end-1]]]
    }
    concat [lreverse $up] [lrange $up 1 end-1]
}
