# Sampled-output measurements

namespace eval measure {}

# Read an ngspice wrdata file: columns t1 v1 t2 v2 ...; returns {times {values1 values2 ...}}
proc measure::read_wrdata {path columns} {
    if {![file exists $path]} { error "no waveform file $path" }
    set handle [open $path r]
    set times {}
    for {set k 0} {$k < $columns} {incr k} { set column($k) {} }
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {[llength $fields] != 2 * $columns} {
            close $handle
            error "$path:$line_number: expected [expr {2 * $columns}] numbers, found [llength $fields]"
        }
        foreach field $fields {
            # string is double takes nan and inf as well
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                close $handle
                error "$path:$line_number: '$field' is not a finite number"
            }
        }
        lappend times [lindex $fields 0]
        for {set k 0} {$k < $columns} {incr k} {
            lappend column($k) [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    set values {}
    for {set k 0} {$k < $columns} {incr k} { lappend values $column($k) }
    close $handle
    if {[llength $times] < 2} { error "$path holds no waveform" }
    list $times $values
}

# Times where a waveform crosses level falling (edge fall) or rising (edge rise)
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} { error "edge is rise or fall, not '$edge'" }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set crossed [expr {$edge eq "fall" ? ($previous_v > $level && $v <= $level) : ($previous_v < $level && $v >= $level)}]
        if {$crossed} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Linear interpolation of a waveform at sorted times
proc measure::sample {times values at} {
    set out {}
    set index 0
    set count [llength $times]
    foreach target $at {
        if {$target < [lindex $times 0] || $target > [lindex $times end]} { error "sample time $target lies outside the waveform" }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $target} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend out [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($target - $t0) / ($t1 - $t0) : $v0}]
    }
    return $out
}

# Least-squares fit of offset + a cos(wt) + b sin(wt); returns {amplitude phase_deg offset rms_residual}
proc measure::sine_fit {times values frequency} {
    if {[llength $times] != [llength $values]} { error "sine fit needs as many times as values" }
    if {[llength $times] < 8} { error "sine fit needs 8 samples or more, got [llength $times]" }
    if {$frequency <= 0} { error "sine fit needs a positive frequency" }
    set w [expr {2 * acos(-1.0) * $frequency}]
    # normal equations of the basis 1, cos, sin
    set n [lrepeat 3 [lrepeat 3 0.0]]
    set r [lrepeat 3 0.0]
    foreach t $times v $values {
        set basis [list 1.0 [expr {cos($w * $t)}] [expr {sin($w * $t)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset r $i [expr {[lindex $r $i] + [lindex $basis $i] * $v}]
            for {set j 0} {$j < 3} {incr j} {
                lset n $i $j [expr {[lindex $n $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    set solution [solve $n $r]
    if {![llength $solution]} { error "sine fit is singular: the samples do not span the tone" }
    lassign $solution offset a b
    set residual 0.0
    foreach t $times v $values {
        set fit [expr {$offset + $a * cos($w * $t) + $b * sin($w * $t)}]
        set residual [expr {$residual + ($v - $fit) ** 2}]
    }
    set amplitude [expr {hypot($a, $b)}]
    # phase of amplitude*cos(wt + phase)
    set phase [expr {atan2(-$b, $a) * 180.0 / acos(-1.0)}]
    list $amplitude $phase $offset [expr {sqrt($residual / [llength $times])}]
}

# Gaussian elimination with partial pivoting; returns {} when the matrix is singular
proc measure::solve {m r} {
    set size [llength $r]
    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $m $i $i]))}]
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $m $pivot $k]) <= 1e-12 * $largest} { return {} }
        set row [lindex $m $k]; lset m $k [lindex $m $pivot]; lset m $pivot $row
        set x [lindex $r $k]; lset r $k [lindex $r $pivot]; lset r $pivot $x
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $k]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $m $i $i]}]
    }
    return $x
}

proc measure::mean {values} {
    if {![llength $values]} { error "mean of no values" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    expr {$sum / [llength $values]}
}

# Instants at which the output is read: lead seconds before each falling mid-supply
# crossing of the sampling clock (the ADC's clock in the benches; columns out clk vcm
# done rst_n ...). The benches' ADC clock has 2 ns edges, so its switch's gates begin to
# move 1 ns before the crossing, and their kick on out (up to 17 mV in the trim bench)
# would otherwise enter the reading. Also returns the period and the clock's high level.
namespace eval measure { variable lead 2e-9 }
proc measure::edges {times clk} {
    variable lead
    set high [tcl::mathfunc::max {*}$clk]
    set low [tcl::mathfunc::min {*}$clk]
    if {$high - $low < 0.5} { error "clk does not toggle (swing [expr {$high - $low}] V)" }
    set falling [crossings $times $clk [expr {($high + $low) / 2.0}] fall]
    if {[llength $falling] < 3} { error "clk has fewer than three falling edges" }
    set period [expr {([lindex $falling end] - [lindex $falling 0]) / ([llength $falling] - 1)}]
    list [lmap t $falling {expr {$t - $lead}}] $period $high
}

proc measure::first_rise {times values level what} {
    set found [crossings $times $values $level rise]
    if {![llength $found]} { error "$what never rises" }
    lindex $found 0
}

# Gain of a tone: sine fit of the samples taken settle seconds after the reference, which
# is done (its rising edge) or start (the first time point). With poles, the fit also
# takes the filter's free response at those poles, so that it may start while the
# filter still rings from the start of the run.
proc measure::tone_figures {path frequency amplitude settle {poles {}} {reference done}} {
    if {$reference ni {done start}} { error "the tone's reference is done or start, not '$reference'" }
    lassign [read_wrdata $path 5] times columns
    lassign $columns out clk vcm done rst_n
    lassign [edges $times $clk] falling period vdd
    if {$reference eq "done"} {
        set t_reference [first_rise $times $done [expr {$vdd / 2}] done]
    } else {
        set t_reference [lindex $times 0]
    }
    set window {}
    foreach t $falling {
        if {$t >= $t_reference + $settle} { lappend window $t }
    }
    if {[llength $window] < 24} { error "only [llength $window] samples after settling; the run is too short" }
    set samples [lmap v [sample $times $out $window] m [sample $times $vcm $window] {expr {$v - $m}}]
    if {[llength $poles]} {
        lassign [tone_at_poles $window $samples $frequency $poles] fitted phase offset residual
    } else {
        lassign [sine_fit $window $samples $frequency] fitted phase offset residual
    }
    dict create gain_db [expr {20.0 * log10($fitted / $amplitude)}] phase_deg $phase \
        offset_mv [expr {1000.0 * $offset}] residual_mv [expr {1000.0 * $residual}] samples [llength $window]
}

proc measure::dot {x y} {
    set sum 0.0
    foreach a $x b $y { set sum [expr {$sum + $a * $b}] }
    return $sum
}

# Least squares by modified Gram-Schmidt, every projection taken twice. Returns
# {coefficients residual diagonal basis}, or {} when a column depends on those before it.
proc measure::least_squares {columns target} {
    set size [llength $columns]
    set r [lrepeat $size [lrepeat $size 0.0]]
    set basis {}
    set diagonal {}
    foreach column $columns {
        set k [llength $basis]
        set length [expr {sqrt([dot $column $column])}]
        set v $column
        for {set pass 0} {$pass < 2} {incr pass} {
            set j 0
            foreach q $basis {
                set d [dot $q $v]
                lset r $j $k [expr {[lindex $r $j $k] + $d}]
                set v [lmap x $v y $q {expr {$x - $d * $y}}]
                incr j
            }
        }
        set norm [expr {sqrt([dot $v $v])}]
        if {$norm <= 1e-12 * $length} { return {} }
        lset r $k $k $norm
        lappend diagonal $norm
        lappend basis [lmap x $v {expr {$x / $norm}}]
    }

    # Project the target out twice as well
    set residual $target
    set projections [lrepeat $size 0.0]
    for {set pass 0} {$pass < 2} {incr pass} {
        set j 0
        foreach q $basis {
            set d [dot $q $residual]
            lset projections $j [expr {[lindex $projections $j] + $d}]
            set residual [lmap x $residual y $q {expr {$x - $d * $y}}]
            incr j
        }
    }

    # Back-substitute
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $projections $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $r $i $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / [lindex $r $i $i]}]
    }
    list $coefficients $residual $diagonal $basis
}

# Run y[n] = drive[n] + a1 y[n-1] + ... + ap y[n-p] from the first p values of start
proc measure::recurrence {a start drive} {
    set order [llength $a]
    set y [lrange $start 0 [expr {$order - 1}]]
    for {set n $order} {$n < [llength $drive]} {incr n} {
        set sum [lindex $drive $n]
        set i 1
        foreach coefficient $a {
            set sum [expr {$sum + $coefficient * [lindex $y [expr {$n - $i}]]}]
            incr i
        }
        lappend y $sum
    }
    return $y
}

# Free responses of x[n] = a1 x[n-1] + ... + ap x[n-p], one for each unit initial value
proc measure::recurrence_modes {a count} {
    set order [llength $a]
    set quiet [lrepeat $count 0.0]
    set modes {}
    for {set j 0} {$j < $order} {incr j} {
        lappend modes [recurrence $a [lreplace [lrepeat $order 0.0] $j $j 1.0] $quiet]
    }
    return $modes
}

# Derivatives of a free response x of the recurrence by each of a1 ... ap
# Each derivative d_i obeys the same recurrence, driven by x[n-i], from zero initial values.
proc measure::recurrence_derivatives {a x} {
    set order [llength $a]
    set derivatives {}
    for {set i 1} {$i <= $order} {incr i} {
        set drive [list {*}[lrepeat $i 0.0] {*}[lrange $x 0 end-$i]]
        lappend derivatives [recurrence $a [lrepeat $order 0.0] $drive]
    }
    return $derivatives
}

# True when every pole of the recurrence lies inside the unit circle (Schur-Cohn step-down)
proc measure::decays {a} {
    set polynomial [list 1.0 {*}[lmap coefficient $a {expr {-$coefficient}}]]
    for {set m [llength $a]} {$m >= 1} {incr m -1} {
        set reflection [lindex $polynomial $m]
        if {abs($reflection) >= 1.0} { return 0 }
        set lower {}
        for {set i 0} {$i < $m} {incr i} {
            lappend lower [expr {([lindex $polynomial $i] - $reflection * [lindex $polynomial [expr {$m - $i}]]) / (1.0 - $reflection ** 2)}]
        }
        set polynomial $lower
    }
    return 1
}

# Settled level of a record that rings down to a constant, and its standard error. The
# record is fitted by a constant plus a free response of x[n] = a1 x[n-1] + ... + ap x[n-p],
# in which the constant and the initial values are projected out and a1 ... ap are found
# by Levenberg-Marquardt steps from the linear-prediction (Prony) solution. Order 3 matches
# the filter, which rings with one complex pole pair and one real pole once its input is
# held. Linear prediction alone is not used, because its noisy regressors move the level
# by up to a millivolt at the simulator's noise of about 0.01 mV.
# A fit that is singular, does not converge, does not decay or leaves a standard error
# above the tolerance gives way to the mean of the later half of the record, and only
# when the whole record is flat within the tolerance; otherwise it is an error.
proc measure::settled_level {values {order 3} {tolerance 0.05}} {
    if {![string is integer -strict $order] || $order < 1} { error "the fit order is a positive integer, not '$order'" }
    if {![string is double -strict $tolerance] || $tolerance < 0} { error "the tolerance is a number of 0 or more, not '$tolerance'" }
    set count [llength $values]
    set needed [expr {2 * (2 * $order + 1)}]
    if {$count < $needed} { error "a fit of order $order needs $needed samples or more, got $count" }

    # Centre and scale the record
    set centre [mean $values]
    set scale 0.0
    foreach v $values { set scale [expr {max($scale, abs($v - $centre))}] }
    if {$scale == 0.0} { return [flat_level $values $tolerance "the samples are constant"] }
    set u [lmap v $values {expr {($v - $centre) / $scale}}]
    set one [lrepeat $count 1.0]

    # Start from linear prediction
    set columns [list [lrepeat [expr {$count - $order}] 1.0]]
    for {set i 1} {$i <= $order} {incr i} { lappend columns [lrange $u [expr {$order - $i}] end-$i] }
    set prediction [least_squares $columns [lrange $u $order end]]
    if {![llength $prediction]} { return [flat_level $values $tolerance "the fit is singular"] }
    set a [lrange [lindex $prediction 0] 1 end]
    set fit [least_squares [list {*}[recurrence_modes $a $count] $one] $u]
    if {![llength $fit]} { return [flat_level $values $tolerance "the fit is singular"] }
    lassign $fit coefficients residual diagonal basis
    set cost [dot $residual $residual]

    # Damped Gauss-Newton steps on a1 ... ap
    set damping 1e-3
    set converged 0
    for {set step 0} {$step < 100 && !$converged} {incr step} {
        set response [lmap y $u e $residual {expr {$y - $e - [lindex $coefficients end]}}]
        set gradients {}
        foreach d [recurrence_derivatives $a $response] {
            foreach q $basis {
                set projection [dot $q $d]
                set d [lmap x $d y $q {expr {$x - $projection * $y}}]
            }
            lappend gradients $d
        }
        set normal [lmap g $gradients {lmap h $gradients {dot $g $h}}]
        for {set i 0} {$i < $order} {incr i} { lset normal $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping)}] }
        set change [solve $normal [lmap g $gradients {dot $g $residual}]]
        set trial {}
        if {[llength $change]} {
            set next [lmap x $a dx $change {expr {$x + $dx}}]
            set trial [least_squares [list {*}[recurrence_modes $next $count] $one] $u]
        }
        if {[llength $trial] && [dot [lindex $trial 1] [lindex $trial 1]] < $cost} {
            set next_cost [dot [lindex $trial 1] [lindex $trial 1]]
            set converged [expr {$cost - $next_cost <= 1e-10 * $cost}]
            set a $next
            lassign $trial coefficients residual diagonal basis
            set cost $next_cost
            set damping [expr {max($damping / 10.0, 1e-12)}]
        } else {
            # Heavy damping that still finds no lower cost means the minimum is reached
            set damping [expr {$damping * 10.0}]
            set converged [expr {$damping > 1e8}]
        }
    }
    if {!$converged} { return [flat_level $values $tolerance "the fit does not converge in 100 steps"] }
    if {![decays $a]} { return [flat_level $values $tolerance "the fit has a pole on or outside the unit circle"] }

    # Standard error of the constant, placed last in the QR factor of the whole Jacobian
    set response [lmap y $u e $residual {expr {$y - $e - [lindex $coefficients end]}}]
    set jacobian [least_squares [list {*}[recurrence_modes $a $count] {*}[recurrence_derivatives $a $response] $one] $u]
    if {![llength $jacobian]} { return [flat_level $values $tolerance "the fit is singular"] }
    set uncertainty [expr {$scale * sqrt($cost / ($count - 2 * $order - 1)) / [lindex $jacobian 2 end]}]
    if {$uncertainty > $tolerance} {
        return [flat_level $values $tolerance [format "the fit leaves the level uncertain by %.3g" $uncertainty]]
    }
    list [expr {$centre + $scale * [lindex $coefficients end]}] $uncertainty
}

# Columns of the free response at known poles over count samples: r^n cos and r^n sin
# for a complex pair, q^n for a real pole. Poles are {re im}, with a conjugate pair
# given once or twice.
proc measure::pole_columns {poles count} {
    set columns {}
    foreach pole $poles {
        lassign $pole re im
        if {[llength $pole] != 2 || ![string is double -strict $re] || ![string is double -strict $im]} { error "a pole is {re im}, not '$pole'" }
        if {hypot($re, $im) >= 1.0} { error "the pole $re$im does not decay" }
        if {abs($im) <= 1e-9 * abs($re)} { set im 0.0 }
        if {$im < 0} continue
        set magnitude [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re)}]
        set cosine {}
        set sine {}
        for {set n 0} {$n < $count} {incr n} {
            lappend cosine [expr {$magnitude ** $n * cos($n * $angle)}]
            lappend sine [expr {$magnitude ** $n * sin($n * $angle)}]
        }
        lappend columns $cosine
        if {$im > 0} { lappend columns $sine }
    }
    return $columns
}

# Settled level of a record that rings down with known poles, and its standard error.
# The record is fitted by a constant plus one column for each mode, which is linear and
# needs only a short record. A fit whose residual or standard error exceeds the
# tolerance is an error, because then the record does not ring with these poles.
proc measure::level_at_poles {values poles {tolerance 0.05}} {
    if {![string is double -strict $tolerance] || $tolerance < 0} { error "the tolerance is a number of 0 or more, not '$tolerance'" }
    set count [llength $values]
    set columns [pole_columns $poles $count]
    set needed [expr {2 * ([llength $columns] + 1)}]
    if {$count < $needed} { error "a fit with [llength $columns] modes needs $needed samples or more, got $count" }
    set fit [least_squares [list {*}$columns [lrepeat $count 1.0]] $values]
    if {![llength $fit]} { error "the fit at the given poles is singular" }
    lassign $fit coefficients residual diagonal
    set rms [expr {sqrt([dot $residual $residual] / ($count - [llength $columns] - 1))}]
    set uncertainty [expr {$rms / [lindex $diagonal end]}]
    if {$rms > $tolerance} { error [format "the record does not ring with the given poles: residual %.3g rms, more than the tolerance of %.3g" $rms $tolerance] }
    if {$uncertainty > $tolerance} { error [format "the fit leaves the level uncertain by %.3g, more than the tolerance of %.3g" $uncertainty $tolerance] }
    list [lindex $coefficients end] $uncertainty
}

# Tone in a record that still rings with known poles: offset + a cos(wt) + b sin(wt)
# plus the free response at the poles, one sample a clock period from the first.
# Returns {amplitude phase_deg offset rms_residual}, as sine_fit does.
proc measure::tone_at_poles {times values frequency poles} {
    set count [llength $times]
    if {$count != [llength $values]} { error "the tone fit needs as many times as values" }
    if {$frequency <= 0} { error "the tone fit needs a positive frequency" }
    set modes [pole_columns $poles $count]
    set needed [expr {2 * ([llength $modes] + 3)}]
    if {$count < $needed} { error "a tone fit with [llength $modes] modes needs $needed samples or more, got $count" }
    set w [expr {2 * acos(-1.0) * $frequency}]
    set cosine [lmap t $times {expr {cos($w * $t)}}]
    set sine [lmap t $times {expr {sin($w * $t)}}]
    set fit [least_squares [list {*}$modes $cosine $sine [lrepeat $count 1.0]] $values]
    if {![llength $fit]} { error "the tone fit is singular: the samples do not span the tone and the modes" }
    lassign $fit coefficients residual
    lassign [lrange $coefficients end-2 end] a b offset
    set rms [expr {sqrt([dot $residual $residual] / $count)}]
    list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / acos(-1.0)}] $offset $rms
}

# Mean of the later half of a record that is flat within the tolerance, and the spread
proc measure::flat_level {values tolerance reason} {
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$spread > $tolerance} {
        error [format "%s, and the samples spread over %.3g, more than the tolerance of %.3g" $reason $spread $tolerance]
    }
    list [mean [lrange $values [expr {[llength $values] / 2}] end]] $spread
}

# out - vcm at the given times, in mV
proc measure::levels_mv {times out vcm at} {
    lmap v [sample $times $out $at] m [sample $times $vcm $at] {expr {1000.0 * ($v - $m)}}
}

# Falling edges of a window {reference first count ?order? ?tolerance?}. Edge 0 is the
# first after the reference and edge -1 the last before it.
proc measure::window_edges {name window falling references} {
    if {[llength $window] < 3 || [llength $window] > 5} { error "window $name is {reference first count ?order? ?tolerance?}, not '$window'" }
    lassign $window reference first count
    if {![dict exists $references $reference]} { error "window $name starts from [join [dict keys $references] " or "], not '$reference'" }
    if {![string is integer -strict $first] || ![string is integer -strict $count] || $count < 1} {
        error "window $name needs a whole first edge and a count of 1 or more, not '$first $count'"
    }
    set last [expr {$first + $count - 1}]
    if {$first < 0 && $last >= 0} { error "window $name straddles $reference" }
    set t_reference [dict get $references $reference]
    if {$first >= 0} {
        set edges [lmap t $falling {if {$t > $t_reference} {set t} else continue}]
        if {[llength $edges] <= $last} {
            error "the run ends [llength $edges] periods after $reference; window $name needs [expr {$last + 1}]"
        }
        return [lrange $edges $first $last]
    }
    set edges [lmap t $falling {if {$t < $t_reference} {set t} else continue}]
    set available [llength $edges]
    if {$available < -$first} { error "the run has $available periods before $reference; window $name needs [expr {-$first}]" }
    lrange $edges [expr {$available + $first}] [expr {$available + $last}]
}

# Periods from release to done, the output one period after done, the largest distance of
# the OTA outputs from vcm where the output is read in the search, the codes found, and for
# each window the settled offset in mV with its standard error, or the spread of a flat
# record, as NAME_sigma_mv for NAME_mv. A window's own order and tolerance override those
# given here. With poles, every window is fitted at those poles instead of free ones.
proc measure::trim_figures {path windows {order 3} {tolerance 0.05} {poles {}}} {
    lassign [read_wrdata $path 26] times columns
    lassign $columns out clk vcm done rst_n
    lassign [edges $times $clk] falling period vdd
    set t_release [first_rise $times $rst_n [expr {$vdd / 2}] rst_n]
    set t_done [first_rise $times $done [expr {$vdd / 2}] done]
    set references [dict create release $t_release done $t_done]

    # Settled offsets
    set figures [dict create]
    dict for {name window} $windows {
        set at [window_edges $name $window $falling $references]
        lassign [lrange $window 3 4] window_order window_tolerance
        if {$window_order eq ""} { set window_order $order }
        if {$window_tolerance eq ""} { set window_tolerance $tolerance }
        try {
            set levels [levels_mv $times $out $vcm $at]
            if {[llength $poles]} {
                lassign [level_at_poles $levels $poles $window_tolerance] level uncertainty
            } else {
                lassign [settled_level $levels $window_order $window_tolerance] level uncertainty
            }
        } on error message {
            error "window $name: $message"
        }
        dict set figures $name $level
        dict set figures [regsub {(_mv)?$} $name {_sigma_mv}] $uncertainty
    }

    dict set figures cycles [expr {($t_done - $t_release) / $period}]
    dict set figures search_swing_mv [swing_mv $times [lrange $columns 23 25] $vcm \
        [lmap t $falling {if {$t > $t_release && $t < $t_done} {set t} else continue}]]
    dict set figures out_after_done_mv [levels_mv $times $out $vcm [window_edges out_after_done_mv {done 1 1} $falling $references]]

    # Codes read at the end of the run
    set t_end [lindex $times end]
    foreach name {code1 code2 code3} first {5 11 17} {
        set code 0
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [lindex [sample $times [lindex $columns [expr {$first + $bit}]] [list $t_end]] 0]
            if {$level > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        dict set figures $name $code
    }
    return $figures
}

# Output after rst_n falls again in the middle of a search: the settled offset over a
# window of falling edges counted from that fall {reset first count ?tolerance?}, fitted at
# the poles, its standard error, and the output one period after the fall, in mV
proc measure::recovery_figures {path window poles} {
    lassign [read_wrdata $path 4] times columns
    lassign $columns out clk vcm rst_n
    lassign [edges $times $clk] falling period vdd
    set t_release [first_rise $times $rst_n [expr {$vdd / 2}] rst_n]
    set t_reset [lindex [lmap t [crossings $times $rst_n [expr {$vdd / 2}] fall] {
        if {$t > $t_release} {set t} else continue
    }] 0]
    if {$t_reset eq ""} { error "rst_n never falls after its release" }
    set references [dict create reset $t_reset]
    lassign [lrange $window 3 3] tolerance
    if {$tolerance eq ""} { set tolerance 0.05 }
    try {
        set levels [levels_mv $times $out $vcm [window_edges reset_recovery_mv [lrange $window 0 2] $falling $references]]
        lassign [level_at_poles $levels $poles $tolerance] level uncertainty
    } on error message {
        error "window reset_recovery_mv: $message"
    }
    dict create reset_recovery_mv $level reset_recovery_sigma_mv $uncertainty \
        out_after_reset_mv [levels_mv $times $out $vcm [window_edges out_after_reset_mv {reset 1 1} $falling $references]]
}

# Largest distance of any of the outputs from vcm at the given times, in mV
proc measure::swing_mv {times outputs vcm at} {
    if {![llength $at]} { error "no reading time for the swing" }
    set largest 0.0
    foreach output $outputs {
        foreach level [levels_mv $times $output $vcm $at] {
            set largest [expr {max($largest, abs($level))}]
        }
    }
    return $largest
}

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
