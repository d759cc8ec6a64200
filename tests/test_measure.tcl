# Measurement tests

source [file join $root scripts measure.tcl]
source [file join $here cases waveforms.tcl]

# Sine fit of a known tone
set period [expr {1.0 / 37790.0}]
set times {}
for {set k 0} {$k < 64} {incr k} { lappend times [expr {$k * $period}] }
set w [expr {2 * acos(-1.0) * 1000.0}]
set tone [lmap t $times {expr {0.6 + 0.141 * cos($w * $t + 30.0 * acos(-1.0) / 180.0)}}]
lassign [measure::sine_fit $times $tone 1000.0] amplitude phase offset residual
check "sine fit amplitude" {abs($amplitude - 0.141) < 1e-9}
check "sine fit phase" {abs($phase - 30.0) < 1e-6}
check "sine fit offset" {abs($offset - 0.6) < 1e-9}
set inverted [lmap t $times {expr {0.6 - 0.141 * cos($w * $t + 30.0 * acos(-1.0) / 180.0)}}]
lassign [measure::sine_fit $times $inverted 1000.0] amplitude phase
check "sine fit sees an inverted tone" {abs(abs($phase) - 150.0) < 1e-6 && abs($amplitude - 0.141) < 1e-9}
check_error "sine fit refuses a short record" {measure::sine_fit {0 1 2} {0 1 0} 1000.0} "*8 samples*"

# Edges in both directions
set ramp_times {0 1 2 3 4}
set ramp_values {0 1 0 1 0}
check "rising crossings" {[measure::crossings $ramp_times $ramp_values 0.5 rise] eq {0.5 2.5}}
check "falling crossings" {[measure::crossings $ramp_times $ramp_values 0.5 fall] eq {1.5 3.5}}
check_error "crossings refuse an unknown edge" {measure::crossings $ramp_times $ramp_values 0.5 both} "*rise or fall*"

# Tone figures from written waveforms
set path [file join $scratch tone_half.dat]
cases::tone $path 1000.0 0.5 0.002
set figures [measure::tone_figures $path 1000.0 0.2 2.5e-3]
check "tone gain of one half" {abs([dict get $figures gain_db] + 6.0206) < 0.01}
check "tone offset" {abs([dict get $figures offset_mv] - 2.0) < 0.01}
cases::tone $path 1000.0 0.5 0.002 6e-4 160 0.02
set figures [measure::tone_figures $path 1000.0 0.2 2.5e-3]
check "tone read before the ADC clock's edge moves out" {abs([dict get $figures offset_mv] - 2.0) < 0.01 && abs([dict get $figures gain_db] + 6.0206) < 0.01}
set times {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6}
check "reading 2 ns before each falling crossing" {[lindex [measure::edges $times {0 1 0 1 0 1 0 1}] 0] eq [list [expr {1.5e-6 - 2e-9}] [expr {3.5e-6 - 2e-9}] [expr {5.5e-6 - 2e-9}]]}
cases::tone $path 4000.0 0.014 0.0
set figures [measure::tone_figures $path 4000.0 0.2 2.5e-3]
check "tone gain at 4 kHz" {abs([dict get $figures gain_db] - 20 * log10(0.014)) < 0.05}
cases::tone $path 1000.0 0.5 0.0 3.5e-3
check_error "tone refuses a run too short after done" {measure::tone_figures $path 1000.0 0.2 2.5e-3} "*too short*"
set path [file join $scratch tone_start.dat]
cases::tone $path 1000.0 0.5 0.002 1e9 80
set figures [measure::tone_figures $path 1000.0 0.2 0.5e-3 {{0.85 0.0}} start]
check "tone from the start of a run whose done never rises" {abs([dict get $figures gain_db] + 6.0206) < 1e-4 && abs([dict get $figures offset_mv] - 2.0) < 1e-6}
check_error "tone from done refuses a run whose done never rises" {measure::tone_figures $path 1000.0 0.2 0.5e-3 {{0.85 0.0}} done} "*done never rises*"
check_error "tone refuses an unknown reference" {measure::tone_figures $path 1000.0 0.2 0.5e-3 {{0.85 0.0}} release} "*done or start*"
check_error "tone refuses a missing file" {measure::tone_figures [file join $scratch none.dat] 1000.0 0.2 2.5e-3} "*no waveform*"
check_error "tone refuses a garbled file" {measure::tone_figures [file join $here cases garbled.dat] 1000.0 0.2 2.5e-3} "*expected 10 numbers*"
check_error "tone refuses a nan" {measure::tone_figures [file join $here cases nan.dat] 1000.0 0.2 2.5e-3} "*nan*not a finite number*"

# Settled level of a ring: a pair at |z| = 0.95 and a real pole, both signs of level and ring
proc ring_record {level amplitude first count {noise 0.0}} {
    set seed 20261223
    set record {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        lappend record [expr {$level + [cases::ring_mv $n $amplitude] + $noise * (2.0 * $seed / 2147483648.0 - 1.0)}]
    }
    return $record
}

# A record of count samples of an expression in n
proc samples {count expression} {
    set record {}
    for {set n 0} {$n < $count} {incr n} { lappend record [expr $expression] }
    return $record
}

foreach {level amplitude} {1.6 5.0 -1.6 5.0 1.6 -5.0 -1.6 -5.0} {
    lassign [measure::settled_level [ring_record $level $amplitude 2 39]] fitted sigma
    check "settled level $level under a ring of $amplitude" {abs($fitted - $level) < 1e-6 && $sigma < 1e-6}
}
set record [ring_record 3.2 5.0 2 39]
lassign [measure::settled_level $record] fitted
check "settled level twice as large" {abs($fitted - 3.2) < 1e-6}
check "settled level differs from the window mean" {abs([measure::mean $record] - 3.2) > 0.5}
lassign [measure::settled_level [ring_record 1.6 5.0 2 59 0.01]] fitted sigma
check "settled level under 0.01 mV of noise" {abs($fitted - 1.6) < 0.01 && $sigma < 0.01}
set pair [samples 30 {1.6 + 5.0 * 0.95 ** $n * cos(0.14 * $n)}]
lassign [measure::settled_level $pair 2] fitted
check "order 2 fits a lone pair" {abs($fitted - 1.6) < 1e-6}
check_error "order 3 finds a lone pair singular" {measure::settled_level $pair} "*singular*spread*"
set growing [samples 30 {1.6 + 5.0 * 1.05 ** $n * cos(0.14 * $n) - 3.0 * 0.85 ** $n}]
check_error "settled level refuses a growing ring" {measure::settled_level $growing} "*unit circle*"
set drift [samples 30 {1.6 + 0.1 * $n}]
check_error "settled level refuses a drift" {measure::settled_level $drift} "*spread over 2.9*"
set flat [samples 32 {-0.8 + ($n % 2 ? 0.004 : -0.004)}]
lassign [measure::settled_level $flat] fitted spread
check "flat record gives its later mean" {abs($fitted + 0.8) < 1e-9 && abs($spread - 0.008) < 1e-9}
check "constant record gives its level" {[lindex [measure::settled_level [lrepeat 20 2.5]] 0] == 2.5}
check_error "settled level refuses a short record" {measure::settled_level [ring_record 1.6 5.0 2 13]} "*14 samples*"
check_error "settled level refuses a loose tolerance of noise" {measure::settled_level [ring_record 1.6 5.0 2 39 0.5]} "*uncertain by*"
check_error "settled level refuses order 0" {measure::settled_level $record 0} "*positive integer*"
check_error "settled level refuses a negative tolerance" {measure::settled_level $record 3 -0.1} "*0 or more*"

# Settled level at known poles: a pair at 0.92 and 868 Hz and a real pole at 0.85
set angle [expr {2 * acos(-1.0) * 868.0 / 37790.0}]
set known [list [list [expr {0.92 * cos($angle)}] [expr {0.92 * sin($angle)}]] [list [expr {0.92 * cos($angle)}] [expr {-0.92 * sin($angle)}]] {0.85 0.0}]
proc known_ring {level amplitude count} {
    global angle
    samples $count "$level + $amplitude * (0.92 ** \$n * cos($angle * \$n + 0.4) - 0.6 * 0.85 ** \$n)"
}
foreach {level amplitude} {1.6 5.0 -1.6 5.0 1.6 -5.0 -1.6 -5.0} {
    lassign [measure::level_at_poles [known_ring $level $amplitude 16] $known] fitted sigma
    check "level at poles $level under a ring of $amplitude" {abs($fitted - $level) < 1e-9 && $sigma < 1e-9}
}
set record [known_ring 3.2 5.0 16]
check "level at poles twice as large" {abs([lindex [measure::level_at_poles $record $known] 0] - 3.2) < 1e-9}
check "level at poles differs from the window mean" {abs([measure::mean $record] - 3.2) > 0.3}
check "level at poles takes a pair given once" {abs([lindex [measure::level_at_poles $record [list [lindex $known 0] {0.85 0.0}]] 0] - 3.2) < 1e-9}
set other_angle [expr {2 * acos(-1.0) * 2000.0 / 37790.0}]
set other [samples 16 "1.6 + 5.0 * (0.8 ** \$n * cos($other_angle * \$n + 0.4) - 0.6 * 0.6 ** \$n)"]
check_error "level at poles refuses a ring at other poles" {measure::level_at_poles $other $known} "*does not ring with the given poles*"
check_error "level at poles refuses a short record" {measure::level_at_poles [known_ring 1.6 5.0 7] $known} "*8 samples*"
check_error "level at poles refuses a pole that does not decay" {measure::level_at_poles $record {{1.0 0.0}}} "*does not decay*"
check_error "level at poles refuses a garbled pole" {measure::level_at_poles $record {{0.9 x}}} "*{re im}*"
check_error "level at poles refuses noise above the tolerance" {measure::level_at_poles [lmap v $record n [samples 16 {$n % 2}] {expr {$v + 0.2 * $n}}] $known} "*residual*"

# Tone at known poles: a 1 kHz tone under the ring, sampled once a clock period
set tone_times [lmap n [samples 40 {$n}] {expr {1e-3 + $n * $period}}]
proc ringing_tone {amplitude phase_deg offset ring} {
    global tone_times angle
    set w [expr {2 * acos(-1.0) * 1000.0}]
    set n 0
    lmap t $tone_times {
        set v [expr {$offset + $amplitude * cos($w * $t + $phase_deg * acos(-1.0) / 180.0) + $ring * (0.92 ** $n * cos($angle * $n + 0.4) - 0.6 * 0.85 ** $n)}]
        incr n
        set v
    }
}
foreach {amplitude phase ring} {0.141 30.0 0.05 0.282 30.0 0.05 0.141 -60.0 -0.05} {
    lassign [measure::tone_at_poles $tone_times [ringing_tone $amplitude $phase 0.002 $ring] 1000.0 $known] fitted fitted_phase offset residual
    check "tone at poles: $amplitude at $phase deg under a ring of $ring" {abs($fitted - $amplitude) < 1e-9 && abs($fitted_phase - $phase) < 1e-6 && abs($offset - 0.002) < 1e-9 && $residual < 1e-9}
}
lassign [measure::sine_fit $tone_times [ringing_tone 0.141 30.0 0.002 0.05] 1000.0] plain
check "the plain sine fit misreads the same ringing tone" {abs($plain - 0.141) > 1e-3}
check_error "tone at poles refuses a short record" {measure::tone_at_poles [lrange $tone_times 0 10] [lrange [ringing_tone 0.141 30.0 0.0 0.05] 0 10] 1000.0 $known} "*12 samples*"
check_error "tone at poles refuses a garbled pole" {measure::tone_at_poles $tone_times [ringing_tone 0.141 30.0 0.0 0.05] 1000.0 {{0.9}}} "*{re im}*"
check_error "tone at poles refuses unequal lists" {measure::tone_at_poles $tone_times {0 1} 1000.0 $known} "*as many times*"

# Trim figures: unequal offsets and codes that differ when bit-reversed
set windows {offset_before_mv {release -40 40} offset_mv {done 2 49} offset_late_mv {done 10 41}}
set path [file join $scratch trim.dat]
cases::trim $path 4.5 -0.8 41 22.5 {41 19 58}
set figures [measure::trim_figures $path $windows]
check "untrimmed offset" {abs([dict get $figures offset_before_mv] - 4.5) < 1e-3}
check "trimmed offset" {abs([dict get $figures offset_mv] + 0.8) < 1e-3}
check "second window" {abs([dict get $figures offset_late_mv] + 0.8) < 1e-3}
check "standard errors" {[dict get $figures offset_sigma_mv] < 1e-3 && [dict get $figures offset_late_sigma_mv] < 1e-3}
check "periods to done" {abs([dict get $figures cycles] - 22.5) < 1e-3}
check "output one period after done" {abs([dict get $figures out_after_done_mv] - (-0.8 + [cases::ring_mv 1.25 5.0])) < 1e-3}
check "codes in bit order" {[dict get $figures code1] == 41 && [dict get $figures code2] == 19 && [dict get $figures code3] == 58}
check "search swing of y2 where the output is read, not of y3 outside the search or between readings" {abs([dict get $figures search_swing_mv] - 123.0) < 1e-6}
cases::trim $path 4.5 -0.8 41 22.5 {41 19 58} 5.0 120 {-150.0 120.0 40.0}
check "search swing below vcm on y1" {abs([dict get [measure::trim_figures $path $windows] search_swing_mv] - 150.0) < 1e-6}
cases::trim $path 4.5 -0.8 41 22.5 {41 19 58} 5.0 120 {40.0 -120.0 150.0}
check "search swing in the other order" {abs([dict get [measure::trim_figures $path $windows] search_swing_mv] - 150.0) < 1e-6}
check "swing between time points" {abs([measure::swing_mv {0 1 2} {{0.6 0.62 0.6} {0.6 0.59 0.6}} {0.6 0.6 0.6} {0.5 1.5}] - 10.0) < 1e-9}
check_error "swing refuses an empty list of readings" {measure::swing_mv {0 1 2} {{0.6 0.6 0.6}} {0.6 0.6 0.6} {}} "*no reading time*"
cases::trim $path -0.8 4.5 41 22.5 {41 19 58}
set figures [measure::trim_figures $path $windows]
check "offsets in the other order" {abs([dict get $figures offset_before_mv] + 0.8) < 1e-3 && abs([dict get $figures offset_mv] - 4.5) < 1e-3}
cases::trim $path 1.6 3.2 41 22.5 {41 19 58} -5.0
set figures [measure::trim_figures $path $windows]
check "trimmed offset under an inverted ring" {abs([dict get $figures offset_mv] - 3.2) < 1e-3 && abs([dict get $figures offset_late_mv] - 3.2) < 1e-3}
set plain {}
for {set k 2} {$k <= 50} {incr k} { lappend plain [expr {3.2 + [cases::ring_mv [expr {$k + 0.25}] -5.0]}] }
check "window mean is off under the ring" {abs([measure::mean $plain] - 3.2) > 0.1}
check_error "a window's own order applies" {measure::trim_figures $path {offset_mv {done 2 39 20}}} "*window offset_mv: a fit of order 20 needs 82*"
check_error "a window's own tolerance applies" {measure::trim_figures $path {offset_mv {done 2 39 3 0.0}}} "*window offset_mv: *tolerance of 0*"
cases::trim $path 4.5 -0.8 41 200 {41 19 58}
check_error "trim refuses a run where done never rises" {measure::trim_figures $path $windows} "*done never rises*"
cases::trim $path 4.5 -0.8 41 22.5 {41 19 58} 5.0 100
check_error "trim refuses a run too short after done" {measure::trim_figures $path $windows} "*window offset_mv needs 51*"
cases::trim $path 4.5 -0.8 30 22.5 {41 19 58}
check_error "trim refuses a run too short before release" {measure::trim_figures $path $windows} "*window offset_before_mv needs 40*"
check_error "trim refuses a window too short for the fit" {measure::trim_figures $path {offset_mv {done 2 13}}} "*window offset_mv: *14 samples*"
check_error "trim refuses a window across done" {measure::trim_figures $path {offset_mv {done -2 29}}} "*straddles done*"
check_error "trim refuses an unknown reference" {measure::trim_figures $path {offset_mv {start 2 29}}} "*release or done*"
check_error "trim refuses a garbled file" {measure::trim_figures [file join $here cases garbled.dat] $windows} "*expected 52 numbers*"
check_error "trim refuses a missing file" {measure::trim_figures [file join $scratch none.dat] $windows} "*no waveform*"

# Output after a reset in the middle of the search
set path [file join $scratch recovery.dat]
set poles [list [list [expr {0.95 * cos(2 * acos(-1.0) * 850.0 / 37790.0)}] [expr {0.95 * sin(2 * acos(-1.0) * 850.0 / 37790.0)}]] {0.85 0.0}]
cases::recovery $path -1.7 3 15
set figures [measure::recovery_figures $path {reset 3 20} $poles]
check "settled offset after a reset" {abs([dict get $figures reset_recovery_mv] + 1.7) < 1e-3}
check "output one period after the reset" {abs([dict get $figures out_after_reset_mv] - (-1.7 + [cases::ring_mv 1.25 5.0])) < 1e-3}
cases::recovery $path 2.4 3 15 -8.0
check "settled offset of the other sign under another ring" {abs([dict get [measure::recovery_figures $path {reset 3 20} $poles] reset_recovery_mv] - 2.4) < 1e-3}
check_error "recovery refuses a window across the reset" {measure::recovery_figures $path {reset -3 10} $poles} "*straddles*"
cases::recovery $path -1.7 3 15 5.0 40 0
check_error "recovery refuses a run without a second reset" {measure::recovery_figures $path {reset 3 20} $poles} "*never falls*"
cases::recovery $path -1.7 3 15 5.0 30
check_error "recovery refuses a run too short after the reset" {measure::recovery_figures $path {reset 3 20} $poles} "*needs 23*"
check_error "recovery refuses a garbled file" {measure::recovery_figures [file join $here cases garbled.dat] {reset 3 20} $poles} "*expected 8 numbers*"
check_error "recovery refuses a missing file" {measure::recovery_figures [file join $scratch none.dat] {reset 3 20} $poles} "*no waveform*"

# Trim run speed from the logs of make speed
source [file join $root scripts speed.tcl]
set logs [file join $here cases]
check "status of a run that passed" {[catch {speed::check_status [file join $logs speed_passed.log]}] == 0}
check_error "speed refuses a failed run" {speed::check_status [file join $logs speed_failed.log]} "*ended with status 1*"
check_error "speed refuses a log without a status" {speed::check_status [file join $here cases garbled.dat]} "*exit status*"
check_error "speed refuses a missing log" {speed::check_status [file join $logs none.log]} "*no run log*"
check "rusage before quit" {[speed::with_rusage "run\nquit\n"] eq "run\nrusage\nquit\n"}
check "rusage kept once" {[speed::with_rusage "run\nrusage\nquit\n"] eq "run\nrusage\nquit\n"}
check_error "rusage refuses a deck without quit" {speed::with_rusage "run\n"} "*0 quit lines*"
check_error "speed refuses a run log without its analysis time" {speed::analysis_seconds [file join $logs speed_stopped.log]} "*0 lines of total analysis time*"
check "periods of the trim deck" {[speed::slice_periods [file join $root benches trim.sp]] == 46}
check_error "speed refuses a deck without tstop" {speed::slice_periods [file join $root benches harness.spice]} "*no tstop*"

