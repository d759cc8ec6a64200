#!/usr/bin/env tclsh
# Clock generator CPU time against an earlier one

source [file join [file dirname [info script]] speed.tcl]

namespace eval clkgen_cpu {
    variable config benches/clkgen_cpu.toml
    variable current clkgen_cpu
    variable reference clkgen_cpu_reference
    variable corner typical
    variable rounds 3
}

# The top of an xschem netlist as a subcircuit of another name
proc clkgen_cpu::rename_top {text name} {
    if {[regsub -line {^\*\*\.subckt clkgen } $text ".subckt $name " text] != 1} {
        error "no top subcircuit clkgen in the netlist"
    }
    if {[regsub -line {^\.end$} $text ".ends $name" text] != 1} {
        error "the netlist has no single .end line"
    }
    return $text
}

# Transient iterations that rusage all prints
proc clkgen_cpu::iterations {path} {
    set lines [regexp -all -inline -line {^Transient iterations = .*$} [speed::read_text $path "ngspice log"]]
    if {[llength $lines] != 1} { error "$path holds [llength $lines] lines of transient iterations, not one" }
    if {![regexp {^Transient iterations = ([0-9]+)\s*$} [lindex $lines 0] -> count] || $count < 1} {
        error "$path: no iteration count in '[lindex $lines 0]'"
    }
    return $count
}

# Least CPU time of each generator over the rounds, and their ratio
proc clkgen_cpu::summary {current reference} {
    if {[llength $current] < 1 || [llength $current] != [llength $reference]} {
        error "unequal or empty lists of times: '$current' and '$reference'"
    }
    foreach seconds [concat $current $reference] {
        if {![string is double -strict $seconds] || $seconds <= 0} { error "time '$seconds' is not a positive number" }
    }
    set least [tcl::mathfunc::min {*}$current]
    set least_reference [tcl::mathfunc::min {*}$reference]
    dict create cpu_s $least reference_cpu_s $least_reference cpu_ratio [expr {double($least) / $least_reference}]
}

# One round: both benches at once, so that both see the same load on the machine
proc clkgen_cpu::round {folder} {
    variable config
    variable current
    variable reference
    variable corner
    speed::run signoff sim $config $current $reference --corner $corner -j 2 --out $folder
    set result {}
    foreach bench [list $current $reference] {
        set log [speed::run_log [file join $folder spec $bench]]
        lappend result [speed::analysis_seconds $log] [iterations $log]
    }
    return $result
}

proc clkgen_cpu::main {arguments} {
    variable rounds
    variable current
    if {[llength $arguments] != 2} { error "usage: clkgen_cpu.tcl NETLIST REFERENCE_NETLIST" }
    lassign $arguments netlist output
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    # Rename the earlier generator, so that it sits beside the current one
    set handle [open $output w]
    puts -nonewline $handle [rename_top [speed::read_text $netlist netlist] clkgen_reference]
    close $handle
    set periods [speed::slice_periods [file join benches $current.sp]]

    # Time both generators in each round
    set times {}
    set reference_times {}
    for {set number 1} {$number <= $rounds} {incr number} {
        puts "round $number of $rounds"
        lassign [round [file join build clkgen_cpu round$number]] seconds count reference_seconds reference_count
        puts "current $seconds s, $count iterations; reference $reference_seconds s, $reference_count iterations"
        lappend times $seconds
        lappend reference_times $reference_seconds
    }

    set figures [summary $times $reference_times]
    puts "$periods-period clock generator benches at typical, $rounds rounds of both side by side, least CPU time of each"
    foreach name {cpu_s reference_cpu_s cpu_ratio} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    puts [format "iterations = %d" $count]
    puts [format "reference_iterations = %d" $reference_count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clkgen_cpu::main $argv} message]} {
        puts stderr "clkgen_cpu: $message"
        exit 1
    }
}
