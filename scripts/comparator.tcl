# Comparator threshold measurement

source [file join [file dirname [info script]] measure.tcl]

namespace eval comparator {}

# One decision per rising clk edge: the input just before the edge and q just before
# the next falling edge, where the trim logic reads it
proc comparator::decisions {times clk tap vcm q vdd} {
    set rises [measure::crossings $times $clk [expr {$vdd / 2}] rise]
    set falls [measure::crossings $times $clk [expr {$vdd / 2}] fall]
    if {[llength $rises] < 3} { error "only [llength $rises] strobes in the record" }
    set decisions {}
    foreach rise $rises {
        set read {}
        foreach fall $falls {
            if {$fall > $rise} { set read $fall; break }
        }
        if {$read eq ""} { error "no falling clk edge after the strobe at $rise s" }
        set before [expr {$rise - 5e-9}]
        lassign [measure::sample $times $tap [list $before]] tap_level
        lassign [measure::sample $times $vcm [list $before]] vcm_level
        lassign [measure::sample $times $q [list [expr {$read - 5e-9}]]] level
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error [format "q undecided (%.3f V) after the strobe at %.6g s" $level $rise]
        }
        lappend decisions [list $rise [expr {1e3 * ($tap_level - $vcm_level)}] [expr {$level > $vdd / 2}]]
    }
    return $decisions
}

# Thresholds where q changes, rising sweep first; each is the midpoint of the two inputs
# around the change, with half their distance as its resolution
proc comparator::thresholds {decisions} {
    set found {}
    lassign [lindex $decisions 0] - previous_input previous_q
    foreach decision [lrange $decisions 1 end] {
        lassign $decision time input q
        if {$q != $previous_q} {
            set step [expr {$input - $previous_input}]
            if {$step == 0} { error "q changed at $time s with no change of the input" }
            if {($q && $step < 0) || (!$q && $step > 0)} {
                error "q changed against the input at $time s"
            }
            dict lappend found [expr {$q ? "rise" : "fall"}] [list [expr {($input + $previous_input) / 2}] [expr {abs($step) / 2}]]
        }
        set previous_input $input
        set previous_q $q
    }
    foreach sweep {rise fall} {
        if {![dict exists $found $sweep]} { error "q never changed on the $sweep sweep, the threshold is outside it" }
        if {[llength [dict get $found $sweep]] > 1} { error "q changed more than once on the $sweep sweep" }
    }
    list [lindex [dict get $found rise] 0] [lindex [dict get $found fall] 0]
}

# Largest excursion of a node, with its sign, within a window after each edge
proc comparator::largest_kick {times values edges window} {
    set worst 0.0
    foreach edge $edges {
        set start [expr {$edge - 5e-9}]
        lassign [measure::sample $times $values [list $start]] base
        foreach t $times v $values {
            if {$t < $start} { continue }
            if {$t > $edge + $window} { break }
            set kick [expr {1e3 * ($v - $base)}]
            if {abs($kick) > abs($worst)} { set worst $kick }
        }
    }
    return $worst
}

# Figures of one run from its wrdata file: v(clk) v(tap) v(vcm) v(q)
proc comparator::figures {path vdd} {
    lassign [measure::read_wrdata $path 4] times columns
    lassign $columns clk tap vcm q
    set decisions [decisions $times $clk $tap $vcm $q $vdd]
    lassign [thresholds $decisions] rise fall
    set rises [measure::crossings $times $clk [expr {$vdd / 2}] rise]
    set falls [measure::crossings $times $clk [expr {$vdd / 2}] fall]
    list \
        cmp_threshold_mv [lindex $rise 0] \
        cmp_threshold_mv [lindex $fall 0] \
        cmp_resolution_mv [expr {max([lindex $rise 1], [lindex $fall 1])}] \
        cmp_kickback_mv [largest_kick $times $tap $rises 1e-6] \
        cmp_kickback_precharge_mv [largest_kick $times $tap $falls 1e-6]
}

# Print figures given as a flat list, names repeated where a figure has several values
proc comparator::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
