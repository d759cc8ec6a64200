#!/usr/bin/env tclsh
# Slice speed against a reference commit

namespace eval speed {
    variable config benches/speed.toml
    variable bench speed
    variable corner typical
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc speed::read_text {path what} {
    if {![file isfile $path]} { error "no $what $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Analysis time that ngspice's rusage prints, in seconds
proc speed::analysis_seconds {path} {
    variable number
    set lines [regexp -all -inline -line {^.*Total analysis time.*$} [read_text $path "ngspice log"]]
    if {[llength $lines] != 1} { error "$path holds [llength $lines] lines of total analysis time, not one" }
    set line [string trim [lindex $lines 0]]
    if {![regexp {^Total analysis time \(seconds\) = (\S+)$} $line -> seconds] || ![regexp $number $seconds] || $seconds <= 0} {
        error "$path: no positive number of seconds in '$line'"
    }
    return $seconds
}

# Clock periods of a slice deck, from its tstop={N*period}
proc speed::slice_periods {deck} {
    set text [read_text $deck deck]
    if {![regexp {\mtstop\s*=\s*\{\s*([0-9]+)\s*\*\s*period\s*\}} $text -> periods] || $periods < 1} {
        error "$deck sets no tstop={N*period}"
    }
    return $periods
}

proc speed::seconds_per_period {seconds periods} {
    variable number
    if {![regexp $number $seconds] || $seconds <= 0} { error "analysis time '$seconds' is not a positive number" }
    if {![string is integer -strict $periods] || $periods < 1} { error "a slice of '$periods' periods" }
    expr {double($seconds) / $periods}
}

# The single run.log below a sign-off run folder
proc speed::run_log {folder} {
    if {![file isdirectory $folder]} { error "no run folder $folder" }
    set found {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending directory]
        lappend found {*}[glob -nocomplain -types f -directory $directory run.log]
        lappend pending {*}[glob -nocomplain -types d -directory $directory *]
    }
    if {[llength $found] != 1} { error "$folder holds [llength $found] run.log files, not one" }
    lindex $found 0
}

proc speed::run {args} {
    puts "+ [join $args]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} { error "[lindex $args 0] failed: $message" }
}

# Run the slice in one tree and return its analysis seconds
proc speed::simulate {tree} {
    variable config
    variable bench
    variable corner
    puts "simulate the $bench slice at $corner in $tree"
    set folder [file join $tree build signoff "[file rootname [file tail $config]].sim.$bench"]
    cd $tree
    run signoff sim $config $bench --corner $corner
    set log [run_log $folder]
    set seconds [analysis_seconds $log]
    puts "analysis time $seconds s in $log"
    return $seconds
}

# Worktree of the reference commit with the current slice deck and its configuration
proc speed::prepare_reference {root hash} {
    variable config
    variable bench
    set tree [file join $root build speed reference]

    # Replace the tree of an earlier run, and forget one that make clean removed
    if {[file exists $tree]} { run git -C $root worktree remove --force $tree }
    run git -C $root worktree prune
    file mkdir [file dirname $tree]
    run git -C $root worktree add --detach $tree $hash

    # Same deck and configuration as the current tree, which includes the reference's own
    foreach path [list [file join benches $bench.sp] $config] {
        file copy -force [file join $root $path] [file join $tree $path]
    }

    run make -C $tree
    return $tree
}

proc speed::main {arguments} {
    variable config
    variable bench
    variable corner
    if {[llength $arguments] > 1} { error "usage: speed.tcl ?COMMIT?" }
    set commit [expr {[llength $arguments] ? [lindex $arguments 0] : "18d141a"}]
    set root [file dirname [file dirname [file normalize [info script]]]]

    # Check the inputs before the first slice
    set periods [slice_periods [file join $root benches $bench.sp]]
    if {[catch {exec git -C $root rev-parse --verify --quiet "$commit^{commit}"} hash]} { error "no commit '$commit'" }
    read_text [file join $root $config] configuration

    # One slice after the other, so that neither slows the other
    set current [seconds_per_period [simulate $root] $periods]
    set reference [seconds_per_period [simulate [prepare_reference $root $hash]] $periods]

    puts "$periods-period $bench slice at $corner, run in the current tree and then at the reference commit $hash"
    puts [format "cpu_s_per_period = %.6g" $current]
    puts [format "reference_cpu_s_per_period = %.6g" $reference]
    puts [format "cpu_ratio = %.6g" [expr {$current / $reference}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {speed::main $argv} message]} {
        puts stderr "speed: $message"
        exit 1
    }
}
