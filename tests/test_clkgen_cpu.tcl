# Clock generator CPU time tests

source [file join $root scripts clkgen_cpu.tcl]
set logs [file join $here cases]

# Counts from a known log
check "iterations of a known log" {[clkgen_cpu::iterations [file join $logs clkgen_cpu_run.log]] == 10070}
check "analysis time of the same log" {[speed::analysis_seconds [file join $logs clkgen_cpu_run.log]] == 12.252}
check_error "iterations refuse a garbled count" {clkgen_cpu::iterations [file join $logs clkgen_cpu_garbled.log]} "*no iteration count*"
check_error "iterations refuse a log without rusage" {clkgen_cpu::iterations [file join $logs speed_stopped.log]} "*0 lines of transient iterations*"
check_error "iterations refuse a missing log" {clkgen_cpu::iterations [file join $logs none.log]} "*no ngspice log*"

# Least time of each generator, whichever round it falls in
set figures [clkgen_cpu::summary {12 10 11} {20 24 22}]
check "least current time" {[dict get $figures cpu_s] == 10}
check "least reference time" {[dict get $figures reference_cpu_s] == 20}
check "ratio of the least times" {abs([dict get $figures cpu_ratio] - 0.5) < 1e-12}
set figures [clkgen_cpu::summary {10 12 11} {24 22 20}]
check "least times in the other order" {[dict get $figures cpu_s] == 10 && [dict get $figures reference_cpu_s] == 20}
set figures [clkgen_cpu::summary {20 24 22} {12 10 11}]
check "swapped generators invert the ratio" {abs([dict get $figures cpu_ratio] - 2.0) < 1e-12}
check_error "summary refuses unequal rounds" {clkgen_cpu::summary {10 11} {20}} "*unequal or empty*"
check_error "summary refuses no rounds" {clkgen_cpu::summary {} {}} "*unequal or empty*"
check_error "summary refuses a zero time" {clkgen_cpu::summary {10 0} {20 21}} "*not a positive number*"
check_error "summary refuses a garbled time" {clkgen_cpu::summary {10 x} {20 21}} "*not a positive number*"

# The earlier generator renamed as a subcircuit
set text [speed::read_text [file join $logs clkgen_top.spice] netlist]
set renamed [clkgen_cpu::rename_top $text clkgen_reference]
check "top becomes a subcircuit of the new name" {[regexp -line {^\.subckt clkgen_reference vdd vss clk strobe$} $renamed]}
check "the end line closes it" {[regexp -line {^\.ends clkgen_reference$} $renamed] && ![regexp -line {^\.end$} $renamed]}
check "its devices stay" {[string first "XMST strobe clk vss vss" $renamed] >= 0}
check_error "rename refuses a netlist without the top" {clkgen_cpu::rename_top "XM1 a b c d nmos\n.end\n" clkgen_reference} "*no top subcircuit*"
check_error "rename refuses a netlist without an end" {clkgen_cpu::rename_top "**.subckt clkgen a b\nXM1 a b\n" clkgen_reference} "*no single .end*"
