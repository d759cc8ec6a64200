# Synthetic waveforms for the measurement tests

namespace eval cases {
    variable period [expr {1.0 / 37790.0}]
}

# Write columns as ngspice wrdata does: t v1 t v2 ...
proc cases::write {path times columns} {
    set handle [open $path w]
    set index 0
    foreach t $times {
        set line {}
        foreach column $columns {
            append line [format " %.12e %.12e" $t [lindex $column $index]]
        }
        puts $handle $line
        incr index
    }
    close $handle
}

# Clock level at time t: 37.79 kHz, 2 ns edges, rising half a period in
proc cases::clock_level {t vdd} {
    variable period
    set phase [expr {fmod($t, $period)}]
    set rise [expr {$period / 2}]
    if {$phase < $rise} { return 0.0 }
    if {$phase < $rise + 2e-9} { return [expr {$vdd * ($phase - $rise) / 2e-9}] }
    if {$phase < $period - 2e-9} { return $vdd }
    expr {$vdd * ($period - $phase) / 2e-9}
}

# Points at every clock corner and on both sides of each step time
proc cases::clock_times {periods vdd {steps {}}} {
    variable period
    set times {}
    for {set k 0} {$k < $periods} {incr k} {
        set start [expr {$k * $period}]
        foreach offset [list 0.0 [expr {$period / 2}] [expr {$period / 2 + 2e-9}] [expr {$period / 4 * 3}] [expr {$period - 2e-9}]] {
            lappend times [expr {$start + $offset}]
        }
    }
    foreach at $steps {
        if {$at < $periods * $period} { lappend times [expr {$at - 1e-12}] $at }
    }
    set times [lsort -real -unique $times]
    list $times [lmap t $times {clock_level $t $vdd}]
}

# Step waveform: 0 before at, vdd after
proc cases::step {times at vdd} {
    lmap t $times {expr {$t >= $at ? $vdd : 0.0}}
}

# Tone run: out = vcm + gain * amplitude * sin(2 pi f t) + offset, plus kick volts from
# 1.5 ns before each falling clock edge ends, as the ADC switch's gates couple into out there
proc cases::tone {path frequency gain offset {done_at 6e-4} {periods 160} {kick 0.0}} {
    variable period
    set steps [list $done_at 5e-5]
    if {$kick != 0.0} {
        for {set k 1} {$k <= $periods} {incr k} { lappend steps [expr {$k * $period - 1.5e-9}] }
    }
    lassign [clock_times $periods 1.2 $steps] times clk
    set w [expr {2 * acos(-1.0) * $frequency}]
    set out {}
    foreach t $times {
        set phase [expr {fmod($t, $period)}]
        set on_edge [expr {$phase < 1e-12 || $phase > $period - 1.5e-9 - 1e-12}]
        lappend out [expr {0.6 + $offset + $gain * 0.2 * sin($w * $t) + ($on_edge ? $kick : 0.0)}]
    }
    set vcm [lmap t $times {expr {0.6}}]
    write $path $times [list $out $clk $vcm [step $times $done_at 1.2] [step $times 5e-5 1.2]]
}

# Filter ring in mV, s periods after it starts: a complex pair at |z| = 0.95 and 850 Hz
# and a real pole at 0.85
proc cases::ring_mv {s amplitude} {
    set angle [expr {2 * acos(-1.0) * 850.0 / 37790.0}]
    expr {$amplitude * (0.95 ** $s * cos($angle * $s + 0.4) - 0.6 * 0.85 ** $s)}
}

# Trim run: out - vcm rings from t = 0 towards before_mv until release, holds 40 mV while
# the trim runs, and rings towards after_mv once done; the codes are held throughout. The
# OTA outputs y1 to y3 sit at vcm plus swings_mv during the search, and y3 at vcm + 300 mV
# before release and after done and 500 mV below vcm for an instant in every phase 1 of
# the search, between the readings.
proc cases::trim {path before_mv after_mv release_periods done_periods codes {ring_mv 5.0} {periods 120} {swings_mv {-87.0 123.0 40.0}}} {
    variable period
    set release [expr {($release_periods + 0.25) * $period}]
    set done [expr {$release + $done_periods * $period}]
    set steps [list $release $done]
    for {set k 0} {$k < $periods} {incr k} {
        lappend steps [expr {($k + 0.75) * $period - 1e-9}] [expr {($k + 0.75) * $period + 2e-9}]
    }
    lassign [clock_times $periods 1.2 $steps] times clk
    set out {}
    foreach t $times {
        if {$t < $release} {
            set level [expr {$before_mv + [ring_mv [expr {$t / $period}] [expr {-1.5 * $ring_mv}]]}]
        } elseif {$t > $done} {
            set level [expr {$after_mv + [ring_mv [expr {($t - $done) / $period}] $ring_mv]}]
        } else {
            set level 40.0
        }
        lappend out [expr {0.6 + 1e-3 * $level}]
    }
    set vcm [lmap t $times {expr {0.6}}]
    set columns [list $out $clk $vcm [step $times $done 1.2] [step $times $release 1.2]]
    foreach code $codes {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend columns [step $times [expr {($code >> $bit) & 1 ? 0.0 : 1e9}] 1.2]
        }
    }
    foreach swing $swings_mv index {1 2 3} {
        lappend columns [lmap t $times {
            if {$t >= $release && $t <= $done && $index == 3 && abs(fmod($t, $period) - 0.75 * $period) < 1e-9} {
                expr {0.1}
            } elseif {$t >= $release && $t <= $done} {
                expr {0.6 + 1e-3 * $swing}
            } elseif {$index == 3} {
                expr {0.9}
            } else {
                expr {0.6}
            }
        }]
    }
    write $path $times $columns
}

# Reset in the middle of a search: out - vcm holds 250 mV until rst_n falls again, and
# then rings towards level_mv; rst_n rises at release and falls at reset, in periods
proc cases::recovery {path level_mv release_periods reset_periods {ring_mv 5.0} {periods 40} {falls 1}} {
    variable period
    set release [expr {($release_periods + 0.25) * $period}]
    set reset [expr {($reset_periods + 0.75) * $period}]
    lassign [clock_times $periods 1.2 [list $release $reset]] times clk
    set out {}
    foreach t $times {
        if {$t > $reset} {
            set level [expr {$level_mv + [ring_mv [expr {($t - $reset) / $period}] $ring_mv]}]
        } else {
            set level 250.0
        }
        lappend out [expr {0.6 + 1e-3 * $level}]
    }
    set vcm [lmap t $times {expr {0.6}}]
    set rst_n [lmap t $times {expr {$t >= $release && ($t < $reset || !$falls) ? 1.2 : 0.0}}]
    write $path $times [list $out $clk $vcm $rst_n]
}
