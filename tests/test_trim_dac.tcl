# Trim DAC residual tests

source [file join $root benches trim_dac.tcl]

namespace eval dac_case {}

# Print the log of one search on an ideal DAC
# The offset falls by lsb a code and rises by half of it with th high.
proc dac_case::log {zero lsb {walk 0} {order {search final walk point}}} {
    set offset [list apply {{zero lsb code th} {expr {$zero - $code * $lsb + $th * $lsb / 2.0}}} $zero $lsb]
    set kept 0
    set search {}
    for {set weight 32} {$weight >= 1} {set weight [expr {$weight / 2}]} {
        set code [expr {$kept + $weight}]
        set value [{*}$offset $code 1]
        lappend search "trim_dac search $code 1 $value"
        if {$value > 0} { set kept $code }
    }
    set final [{*}$offset $kept 0]
    set lines(search) $search
    set lines(final) [list "trim_dac final $kept 0 $final"]
    set lines(walk) {}
    if {$walk} {
        set next [expr {$final > 0 ? min($kept + 1, 63) : max($kept - 1, 0)}]
        set lines(walk) [list "trim_dac walk $next 0 [{*}$offset $next 0]"]
    }
    set lines(point) {}
    foreach code {0 63 31 32} { lappend lines(point) "trim_dac point $code 0 [{*}$offset $code 0]" }
    set text "Circuit: spodix trim dac residual\n"
    foreach part $order { append text [join $lines($part) \n] \n }
    return $text
}

proc dac_case::near {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}

# Known answer from a logged run
set handle [open [file join $here cases trim_dac.log]]
set logged [read $handle]
close $handle
set figures [trim_dac::figures $logged]
set lsb [expr {(0.0178798 + 0.0169094) / 63.0}]
check "logged run residual" {[dac_case::near $figures trim_residual_lsb [expr {0.00129754 / $lsb}] 1e-9]}
check "logged run mid-scale step" {[dac_case::near $figures midscale_step_lsb [expr {(0.00129754 + 0.000382052) / $lsb}] 1e-9]}
check "logged run code and LSB" {[dict get $figures trim_code] == 31 && [dac_case::near $figures lsb_mv [expr {1000 * $lsb}] 1e-9]}

# Ideal DAC: the shift centres the residual
set figures [trim_dac::figures [dac_case::log 0.0103 0.0005]]
check "ideal residual of -0.4 LSB" {[dac_case::near $figures trim_residual_lsb -0.4 1e-9]}
check "ideal code 21" {[dict get $figures trim_code] == 21}
check "ideal step of one LSB" {[dac_case::near $figures midscale_step_lsb 1.0 1e-9]}
check "ideal LSB of 0.5 mV" {[dac_case::near $figures lsb_mv 0.5 1e-9]}
set figures [trim_dac::figures [dac_case::log 0.0101 0.0005]]
check "ideal residual of +0.2 LSB" {[dac_case::near $figures trim_residual_lsb 0.2 1e-9]}

# Twice the LSB halves the residual
set figures [trim_dac::figures [dac_case::log 0.0206 0.001]]
check "LSB of 1 mV" {[dac_case::near $figures lsb_mv 1.0 1e-9]}
check "residual in LSB at twice the LSB" {[dac_case::near $figures trim_residual_lsb -0.4 1e-9]}
set figures [trim_dac::figures [dac_case::log 0.0103 0.001]]
check "residual of +0.3 LSB at twice the LSB" {[dac_case::near $figures trim_residual_lsb 0.3 1e-9] && [dict get $figures trim_code] == 10}

# Offsets below vcm keep their sign
set figures [trim_dac::figures [dac_case::log -0.0052 0.0005]]
check "negative offset clears every bit" {[dict get $figures trim_code] == 0}
check "negative residual beyond the range" {[dac_case::near $figures trim_residual_lsb -10.4 1e-9]}

# Walk one LSB towards the null
set figures [trim_dac::figures [dac_case::log 0.0103 0.0005 1] 1]
check "walk up from a negative residual" {[dict get $figures walk_code] == 20 && [dac_case::near $figures walk_residual_lsb 0.6 1e-9]}
set figures [trim_dac::figures [dac_case::log 0.0101 0.0005 1] 1]
check "walk down from a positive residual" {[dict get $figures walk_code] == 21 && [dac_case::near $figures walk_residual_lsb -0.8 1e-9]}
check "walk and search residuals differ" {![dac_case::near $figures walk_residual_lsb [dict get $figures trim_residual_lsb] 0.1]}
check_error "walk refuses a log without its reading" {trim_dac::figures [dac_case::log 0.0101 0.0005] 1} "*no walk reading*"

# Order of the lines does not matter
set figures [trim_dac::figures [dac_case::log 0.0103 0.0005 0 {point final search walk}]]
check "readings in another order" {[dac_case::near $figures trim_residual_lsb -0.4 1e-9]}

# Refuse a DAC whose offset rises with the code
check_error "refuses a DAC of the wrong polarity" {trim_dac::figures [dac_case::log 0.0103 -0.0005]} "*does not fall*"

# Refuse garbled and missing input
set good [dac_case::log 0.0103 0.0005]
check_error "refuses an empty log" {trim_dac::figures ""} "*0 search steps*"
check_error "refuses a missing log" {trim_dac::read_log [file join $scratch none.log]} "*no ngspice log*"
check_error "refuses a nan" {trim_dac::figures [string map {"trim_dac point 0 0 " "trim_dac point 0 0 nan;"} $good]} "*not a finite number*"
check_error "refuses a short line" {trim_dac::figures [string map {"trim_dac final 21 0 " "trim_dac final 21 "} $good]} "*unparsed line*"
check_error "refuses an unknown tag" {trim_dac::figures [string map {"trim_dac final" "trim_dac finale"} $good]} "*unknown tag*"
check_error "refuses a lost search step" {trim_dac::figures [regsub -line {^trim_dac search 24 .*$} $good ""]} "*5 search steps*"
check_error "refuses a step off the rule" {trim_dac::figures [string map {"trim_dac search 24 1" "trim_dac search 25 1"} $good]} "*rule gives 24*"
check_error "refuses a final code off the search" {trim_dac::figures [string map {"trim_dac final 21 0" "trim_dac final 22 0"} $good]} "*search gives 21*"
check_error "refuses a missing end of range" {trim_dac::figures [regsub -line {^trim_dac point 63 .*$} $good ""]} "*no reading at code 63*"
check_error "refuses a log with an ngspice error" {trim_dac::read_log [file join $here cases trim_dac_error.log]} "*no convergence*"
check_error "refuses a search step with th low" {trim_dac::figures [string map {"trim_dac search 32 1" "trim_dac search 32 0"} $good]} "*th low*"
check_error "refuses a final reading with th high" {trim_dac::figures [string map {"trim_dac final 21 0" "trim_dac final 21 1"} $good]} "*th high*"
