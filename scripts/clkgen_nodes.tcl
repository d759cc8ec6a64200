#!/usr/bin/env tclsh
# Clock generator nodes in the bench

namespace eval clkgen_nodes {
    variable models {sg13_lv_nmos sg13_lv_pmos cap_cmim cparasitic}
}

# Whole files are read by the speed script's reader
source [file join [file dirname [info script]] speed.tcl]
interp alias {} clkgen_nodes::read_text {} speed::read_text

# Nets of the top of an xschem netlist, by port or device line
proc clkgen_nodes::netlist_nets {path} {
    variable models
    set text [read_text $path netlist]
    if {![regexp -line {^\*\*\.subckt \S+ (.*)$} $text -> ports]} { error "$path has no top subcircuit line" }
    set nets {}
    foreach line [split $text "\n"] {
        if {![regexp {^[xX]} $line]} { continue }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        set found 0
        foreach field $fields {
            if {[lsearch -exact $models $field] >= 0} { set found 1; break }
            if {[string first = $field] >= 0} { break }
            lappend nets $field
        }
        if {!$found} { error "$path: no known model on '$line'" }
    }
    if {[llength $nets] == 0} { error "$path has no devices" }
    return [list [lsort -unique $nets] $ports]
}

# Nodes that the bench's control block scans, from its set nodes lines
proc clkgen_nodes::bench_nodes {path} {
    set lines [regexp -all -inline -line {^set nodes = \(.*\)$} [read_text $path deck]]
    if {[llength $lines] == 0} { error "$path sets no nodes" }
    set nodes {}
    foreach line $lines {
        if {![regexp {^set nodes = \((.*)\)$} $line -> body]} { error "$path: garbled line '$line'" }
        foreach word [regexp -all -inline {\S+} $body] {
            if {$word ne {$nodes}} { lappend nodes $word }
        }
    }
    return $nodes
}

# Nets of the generator that the bench leaves out: inputs and supplies are the bench's own
proc clkgen_nodes::missing {netlist deck instance inputs} {
    lassign [netlist_nets $netlist] nets ports
    set nodes [bench_nodes $deck]
    set left {}
    foreach net $nets {
        if {[lsearch -exact $inputs $net] >= 0} { continue }
        set name [expr {[lsearch -exact $ports $net] >= 0 ? $net : "$instance.$net"}]
        if {[lsearch -exact $nodes $name] < 0} { lappend left $name }
    }
    return $left
}
