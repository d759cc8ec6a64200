# Ladder network algebra

namespace eval ladder {
    variable pi [expr {acos(-1.0)}]
    variable fclk 37790.0
    variable gap 200e-9
    variable prototype_den {1.0 -10.5 60.75 -182.875}
    variable prototype_num {1.0 1.5 0.75 0.125}
    variable unit_ff 37.5
}

# Polynomials in D, lowest power first

proc ladder::padd {a b} {
    set out {}
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend out [expr {$x + $y}]
    }
    return $out
}

proc ladder::pscale {a k} {
    lmap x $a {expr {$x * $k}}
}

proc ladder::pmul {a b} {
    set out [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset out [expr {$i + $j}] [expr {[lindex $out [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $out
}

proc ladder::ptrim {a {length 4}} {
    while {[llength $a] < $length} { lappend a 0.0 }
    foreach x [lrange $a $length end] {
        if {abs($x) > 1e-9} { error "polynomial has a term above D^[expr {$length - 1}]: $a" }
    }
    lrange $a 0 [expr {$length - 1}]
}

# Ladder step of synthetic division: the linear quotient takes the constant term of a
# from its lowest and its top term from its highest power, so the remainder is D times
# a polynomial one degree below b. Returns {quotient remainder}.
proc ladder::pdivide_ends {a b} {
    set top [expr {[llength $a] - 1}]
    set btop [expr {[llength $b] - 1}]
    if {$top != $btop + 1} { error "a ladder step divides a polynomial by one of the next lower degree" }
    set quotient [list [expr {[lindex $a 0] / [lindex $b 0]}] [expr {[lindex $a $top] / [lindex $b $btop]}]]
    set remainder [padd $a [pscale [pmul $quotient $b] -1.0]]
    list $quotient $remainder
}

# Complex numbers as {re im}

proc ladder::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ladder::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ladder::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ladder::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve A x = b by Gaussian elimination with pivoting, complex entries
proc ladder::csolve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs [lindex $matrix $i $k]] > [cabs [lindex $matrix $pivot $k]]} { set pivot $i }
        }
        if {[cabs [lindex $matrix $pivot $k]] < 1e-14} { error "singular network matrix" }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
            lset rhs $i [csub [lindex $rhs $i] [cmul $factor [lindex $rhs $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $x $j]]]
        }
        lset x $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $x
}

proc ladder::real {x} { list $x 0.0 }

# Solve a real system
proc ladder::rsolve {matrix rhs} {
    set cm [lmap row $matrix {lmap x $row {real $x}}]
    lmap x [csolve $cm [lmap x $rhs {real $x}]] {lindex $x 0}
}

# Real matrices

proc ladder::identity {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lrepeat $n 0.0]
        lset row $i 1.0
        lappend out $row
    }
    return $out
}

proc ladder::mmul {a b} {
    set n [llength $a]
    set m [llength [lindex $b 0]]
    set out {}
    foreach row $a {
        set line {}
        for {set j 0} {$j < $m} {incr j} {
            set sum 0.0
            set k 0
            foreach x $row {
                set sum [expr {$sum + $x * [lindex $b $k $j]}]
                incr k
            }
            lappend line $sum
        }
        lappend out $line
    }
    return $out
}

proc ladder::madd {a b {k 1.0}} {
    lmap ra $a rb $b {lmap x $ra y $rb {expr {$x + $k * $y}}}
}

proc ladder::mscale {a k} {
    lmap row $a {lmap x $row {expr {$x * $k}}}
}

proc ladder::minverse {a} {
    set n [llength $a]
    set columns {}
    foreach unit [identity $n] {
        lappend columns [rsolve $a $unit]
    }
    # transpose the solved columns
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [lmap column $columns {lindex $column $i}]
    }
    return $out
}

proc ladder::mnorm {a} {
    set worst 0.0
    foreach row $a {
        set sum 0.0
        foreach x $row { set sum [expr {$sum + abs($x)}] }
        set worst [expr {max($worst, $sum)}]
    }
    return $worst
}

# exp(a) by scaling and squaring of a Taylor series
proc ladder::mexp {a} {
    set n [llength $a]
    set squarings 0
    while {[mnorm $a] > 0.5} {
        set a [mscale $a 0.5]
        incr squarings
    }
    set sum [identity $n]
    set term [identity $n]
    for {set k 1} {$k <= 16} {incr k} {
        set term [mscale [mmul $term $a] [expr {1.0 / $k}]]
        set sum [madd $sum $term]
    }
    for {set k 0} {$k < $squarings} {incr k} {
        set sum [mmul $sum $sum]
    }
    return $sum
}

# Eigenvalues of a real 3x3 matrix from its characteristic polynomial (Durand-Kerner)
proc ladder::eigen3 {a} {
    lassign [lindex $a 0] a11 a12 a13
    lassign [lindex $a 1] a21 a22 a23
    lassign [lindex $a 2] a31 a32 a33
    set trace [expr {$a11 + $a22 + $a33}]
    set minors [expr {$a11*$a22 - $a12*$a21 + $a11*$a33 - $a13*$a31 + $a22*$a33 - $a23*$a32}]
    set det [expr {$a11*($a22*$a33 - $a23*$a32) - $a12*($a21*$a33 - $a23*$a31) + $a13*($a21*$a32 - $a22*$a31)}]
    set coefficients [list 1.0 [expr {-$trace}] $minors [expr {-$det}]]
    set roots {{0.4 0.9} {-0.65 0.72} {0.1 -0.95}}
    set scale [expr {max(1.0, abs($trace))}]
    set roots [lmap r $roots {cmul $r [real $scale]}]
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set next {}
        set moved 0.0
        for {set i 0} {$i < 3} {incr i} {
            set x [lindex $roots $i]
            set value [real 1.0]
            foreach c [lrange $coefficients 1 end] {
                set value [cadd [cmul $value $x] [real $c]]
            }
            set denominator [real 1.0]
            for {set j 0} {$j < 3} {incr j} {
                if {$j != $i} { set denominator [cmul $denominator [csub $x [lindex $roots $j]]] }
            }
            set step [cdiv $value $denominator]
            set moved [expr {max($moved, [cabs $step])}]
            lappend next [csub $x $step]
        }
        set roots $next
        if {$moved < 1e-13 * $scale} { return $roots }
    }
    error "eigenvalues did not converge"
}

# Poles in z of a cubic denominator in D = z^-1 - 1, lowest power first, as {re im}
proc ladder::poles {den} {
    # Multiply by z^3, so that each term d_k D^k becomes d_k (1 - z)^k z^(3 - k)
    set cubic {}
    set k 0
    foreach d [ptrim $den] {
        set term {1.0}
        for {set i 0} {$i < 3} {incr i} { set term [pmul $term [expr {$i < $k ? {1.0 -1.0} : {0.0 1.0}}]] }
        set cubic [padd $cubic [pscale $term $d]]
        incr k
    }
    lassign $cubic c0 c1 c2 c3
    if {abs($c3) < 1e-12} { error "the denominator has no cubic term in z" }
    eigen3 [list [list [expr {-$c2 / $c3}] [expr {-$c1 / $c3}] [expr {-$c0 / $c3}]] {1.0 0.0 0.0} {0.0 1.0 0.0}]
}

# A capacitor set: dict with cf (3 values, fF), direct and diff (3 rows of 4: from y1 y2 y3 in), cpar (3 values, fF)

proc ladder::coefficients {set} {
    set direct {}
    set diff {}
    foreach cf [dict get $set cf] rowd [dict get $set direct] rows [dict get $set diff] {
        lappend direct [lmap c $rowd {expr {double($c) / $cf}}]
        lappend diff [lmap c $rows {expr {double($c) / $cf}}]
    }
    list $direct $diff
}

proc ladder::check_set {set} {
    foreach key {cf direct diff cpar} {
        if {![dict exists $set $key]} { error "capacitor set lacks $key" }
    }
    foreach c [concat [dict get $set cf] {*}[dict get $set direct] {*}[dict get $set diff] [dict get $set cpar]] {
        if {![string is double -strict $c] || $c < 0} { error "capacitor value '$c' is not a non-negative number" }
    }
    foreach c [dict get $set cf] {
        if {$c <= 0} { error "a feedback capacitor is zero" }
    }
    if {[llength [dict get $set direct]] != 3 || [llength [dict get $set diff]] != 3} { error "a set has three OTA rows" }
    foreach row [concat [dict get $set direct] [dict get $set diff]] {
        if {[llength $row] != 4} { error "a row holds four sources (y1 y2 y3 in)" }
    }
}

# Transfer polynomials of the ideal network: {numerator denominator}, output y3
proc ladder::polynomials {set} {
    lassign [coefficients $set] a b
    set m {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set constant [expr {($i == $j ? 1.0 : 0.0) + [lindex $a $i $j]}]
            lappend row [list $constant [expr {-[lindex $b $i $j]}]]
        }
        lappend m $row
    }
    set c {}
    for {set i 0} {$i < 3} {incr i} {
        lappend c [list [expr {-[lindex $a $i 3]}] [lindex $b $i 3]]
    }
    set den [det3 $m]
    set mc $m
    for {set i 0} {$i < 3} {incr i} { lset mc $i 2 [lindex $c $i] }
    list [ptrim [det3 $mc]] [ptrim $den]
}

proc ladder::det3 {m} {
    set terms {{0 1 2 1} {1 2 0 1} {2 0 1 1} {0 2 1 -1} {1 0 2 -1} {2 1 0 -1}}
    set sum {0.0}
    foreach term $terms {
        lassign $term p q r sign
        set product [pmul [pmul [lindex $m 0 $p] [lindex $m 1 $q]] [lindex $m 2 $r]]
        set sum [padd $sum [pscale $product $sign]]
    }
    return $sum
}

# Response of the ideal network at frequency f: list of the three node gains (complex)
proc ladder::response {set f} {
    variable pi
    variable fclk
    lassign [coefficients $set] a b
    set zinv [list [expr {cos(2*$pi*$f/$fclk)}] [expr {-sin(2*$pi*$f/$fclk)}]]
    set d [csub $zinv [real 1.0]]
    set m {}
    set rhs {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set entry [csub [real [expr {($i == $j ? 1.0 : 0.0) + [lindex $a $i $j]}]] [cmul $d [real [lindex $b $i $j]]]]
            lappend row $entry
        }
        lappend m $row
        lappend rhs [cadd [real [expr {-[lindex $a $i 3]}]] [cmul $d [real [lindex $b $i 3]]]]
    }
    csolve $m $rhs
}

proc ladder::gain_db {set f {node 2}} {
    expr {20.0 * log10([cabs [lindex [response $set $f] $node]])}
}

proc ladder::prototype_gain_db {f} {
    variable pi
    variable fclk
    variable prototype_num
    variable prototype_den
    set zinv [list [expr {cos(2*$pi*$f/$fclk)}] [expr {-sin(2*$pi*$f/$fclk)}]]
    set d [csub $zinv [real 1.0]]
    foreach name {num den} polynomial [list $prototype_num $prototype_den] {
        set value {0.0 0.0}
        foreach c [lreverse $polynomial] {
            set value [cadd [cmul $value $d] [real $c]]
        }
        set $name $value
    }
    expr {20.0 * log10([cabs [cdiv $num $den]])}
}

# Largest coefficient error against the prototype, after normalising the constant terms
proc ladder::prototype_error {set} {
    variable prototype_num
    variable prototype_den
    lassign [polynomials $set] num den
    set scale [lindex $den 0]
    set sign [expr {[lindex $num 0] / $scale < 0 ? -1.0 : 1.0}]
    set worst 0.0
    foreach x $num p $prototype_num {
        set worst [expr {max($worst, abs($x / $scale * $sign - $p) / abs($p))}]
    }
    foreach x $den p $prototype_den {
        set worst [expr {max($worst, abs($x / $scale - $p) / abs($p))}]
    }
    list $worst $sign
}

# det(I + A) of the direct couplings between OTAs
proc ladder::det_direct {set} {
    lassign [coefficients $set] a b
    set m {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            lappend row [list [expr {($i == $j ? 1.0 : 0.0) + [lindex $a $i $j]}]]
        }
        lappend m $row
    }
    lindex [det3 $m] 0
}

# Phase-1 settling: dy/dt = -W (K + I/A0) y + ...; K from the capacitors on each virtual ground
proc ladder::total_cap {set i} {
    set total [expr {[lindex [dict get $set cf] $i] + [lindex [dict get $set cpar] $i]}]
    foreach c [concat [lindex [dict get $set direct] $i] [lindex [dict get $set diff] $i]] {
        set total [expr {$total + $c}]
    }
    return $total
}

proc ladder::settling_matrix {set} {
    set k {}
    for {set i 0} {$i < 3} {incr i} {
        set total [total_cap $set $i]
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set c [expr {[lindex [dict get $set direct] $i $j] + [lindex [dict get $set diff] $i $j]}]
            if {$i == $j} { set c [expr {$c + [lindex [dict get $set cf] $i]}] }
            lappend row [expr {$c / $total}]
        }
        lappend k $row
    }
    return $k
}

# Slowest phase-1 mode over OTA speed ratios, in units of the nominal unity-gain frequency
proc ladder::slowest_mode {set {ratios {0.3 1.0 3.0}}} {
    set k [settling_matrix $set]
    set slowest 1e30
    foreach r1 $ratios {
        foreach r2 $ratios {
            foreach r3 $ratios {
                set s {}
                foreach row $k r [list $r1 $r2 $r3] {
                    lappend s [lmap x $row {expr {$x * $r}}]
                }
                foreach lambda [eigen3 $s] {
                    set slowest [expr {min($slowest, [lindex $lambda 0])}]
                }
            }
        }
    }
    return $slowest
}

# One clock period of the real network: finite gain a0, unity-gain frequency ugf (Hz),
# phase-1 settling from reset. Returns the frequency response of y3 at f.
proc ladder::real_gain_db {set f a0 ugf} {
    variable pi
    variable fclk
    variable gap
    set k [settling_matrix $set]
    set w [expr {2 * $pi * $ugf}]
    set kk [madd $k [identity 3] [expr {1.0 / $a0}]]
    set t1 [expr {0.5 / $fclk - $gap}]
    set e [mexp [mscale $kk [expr {-$w * $t1}]]]
    # y(t1) = (I - E) y_ss, y_ss = -(K + I/A0)^-1 (g u - H h): settle is the matrix that maps y_ss to y(t1)
    set settle [madd [identity 3] $e -1.0]
    set kinv [minverse $kk]
    set transfer [mmul $settle [mscale $kinv -1.0]]
    # v = K y + g u - H h with h the held plate voltages of the diff branches (from y1 y2 y3 in)
    set zinv [list [expr {cos(2*$pi*$f/$fclk)}] [expr {-sin(2*$pi*$f/$fclk)}]]
    set totals [lmap i {0 1 2} {total_cap $set $i}]
    # unknowns y1 y2 y3; held plates h_ij = z^-1 (x_j - v_i) for every diff branch, solved in closed form per period
    # v_i = (sum_j Cd_ij x_j + Cs_ij x_j - Cs_ij h_ij + Cf_i y_i) / Ctot_i
    # Frequency domain: h_ij = z^-1 (x_j - v_i), so v_i (1 - z^-1 sum_j Cs_ij / Ctot_i) = (...) / Ctot_i
    set m {}
    set rhs {}
    for {set i 0} {$i < 3} {incr i} {
        set ctot [lindex $totals $i]
        set cs [lindex [dict get $set diff] $i]
        set cd [lindex [dict get $set direct] $i]
        set sum_cs 0.0
        foreach c $cs { set sum_cs [expr {$sum_cs + $c}] }
        # v_i * alpha_i = sum_j beta_ij x_j + Cf_i y_i / Ctot_i
        set alpha [csub [real 1.0] [cmul $zinv [real [expr {$sum_cs / $ctot}]]]]
        set beta {}
        for {set j 0} {$j < 4} {incr j} {
            set x [real [expr {([lindex $cd $j] + [lindex $cs $j]) / $ctot}]]
            set x [csub $x [cmul $zinv [real [expr {[lindex $cs $j] / $ctot}]]]]
            if {$j == $i} { set x [cadd $x [real [expr {[lindex [dict get $set cf] $i] / $ctot}]]] }
            lappend beta [cdiv $x $alpha]
        }
        lappend m [lrange $beta 0 2]
        lappend rhs [lindex $beta 3]
    }
    # v = V y + v_u u; the OTAs give y = -(I - E) A0/(1+...)...: y solves y = T (v - K y) with the
    # drive g u - H h = v - K y, so (I - T V + T K) y = T v_u u
    set lhs {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set x [real [expr {($i == $j ? 1.0 : 0.0)}]]
            for {set l 0} {$l < 3} {incr l} {
                set tij [lindex $transfer $i $l]
                set x [csub $x [cmul [real $tij] [lindex $m $l $j]]]
                set x [cadd $x [real [expr {$tij * [lindex $k $l $j]}]]]
            }
            lappend row $x
        }
        lappend lhs $row
    }
    set drive {}
    for {set i 0} {$i < 3} {incr i} {
        set x {0.0 0.0}
        for {set l 0} {$l < 3} {incr l} {
            set x [cadd $x [cmul [real [lindex $transfer $i $l]] [lindex $rhs $l]]]
        }
        lappend drive $x
    }
    set y [csolve $lhs $drive]
    expr {20.0 * log10([cabs [lindex $y 2]])}
}

# Output offset per fC of charge left on each virtual ground (mV/fC)
proc ladder::offset_per_fc {set} {
    lassign [coefficients $set] a b
    set m [identity 3]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            lset m $i $j [expr {[lindex $m $i $j] + [lindex $a $i $j]}]
        }
    }
    set inverse [minverse $m]
    lmap i {0 1 2} {
        expr {1000.0 * abs([lindex $inverse 2 $i]) / [lindex [dict get $set cf] $i]}
    }
}

# A mismatch draw: every capacitor of n units moves by sigma/sqrt(n)
proc ladder::gauss {} {
    set u1 [expr {max(rand(), 1e-12)}]
    set u2 [expr {rand()}]
    expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}
}

proc ladder::perturb {set sigma} {
    variable unit_ff
    set move {{c} {
        upvar sigma sigma unit_ff unit_ff
        if {$c <= 0} { return $c }
        expr {$c * (1.0 + $sigma / sqrt($c / $unit_ff) * [ladder::gauss])}
    }}
    dict set set cf [lmap c [dict get $set cf] {apply $move $c}]
    foreach key {direct diff} {
        dict set set $key [lmap row [dict get $set $key] {lmap c $row {apply $move $c}}]
    }
    return $set
}

# Acceptance rules; returns a dict of figures and a list of failures
proc ladder::accept {set args} {
    set options [dict merge {a0 1995.0 ugf 5e6 sigma 0.002 draws 20 seed 7} $args]
    check_set $set
    lassign [prototype_error $set] error sign
    set figures [dict create prototype_error $error sign $sign]
    set failures {}
    if {$error > 1e-6} { lappend failures "the set does not realise the prototype (error $error)" }
    set det [det_direct $set]
    dict set figures det_direct $det
    if {$det < 0.5} { lappend failures [format "det(I + A) is %.3f, under 0.5" $det] }
    set slow [slowest_mode $set]
    dict set figures slowest_mode $slow
    if {$slow < 0.1} { lappend failures [format "slowest phase-1 mode is %.3f of the unity-gain frequency, under 0.1" $slow] }
    expr {srand([dict get $options seed])}
    set worst1 0.0
    set worst4 -1e9
    for {set draw 0} {$draw < [dict get $options draws]} {incr draw} {
        set drawn [perturb $set [dict get $options sigma]]
        set g1 [real_gain_db $drawn 1000.0 [dict get $options a0] [dict get $options ugf]]
        set g4 [real_gain_db $drawn 4000.0 [dict get $options a0] [dict get $options ugf]]
        set worst1 [expr {max($worst1, abs($g1 - [prototype_gain_db 1000.0]))}]
        set worst4 [expr {max($worst4, $g4)}]
    }
    dict set figures screen_1k_error_db $worst1
    dict set figures screen_4k_db $worst4
    if {$worst1 > 0.2} { lappend failures [format "screen: 1 kHz moves by %.3f dB" $worst1] }
    if {$worst4 > -35.0} { lappend failures [format "screen: 4 kHz reaches %.2f dB" $worst4] }
    dict set figures offset_mv_per_fc [offset_per_fc $set]
    list $figures $failures
}
