#!/usr/bin/env tclsh
# Trim run speed against a reference commit

namespace eval speed {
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

# Exit status of signoff sim from the last line "status N" of its log, which must be 0
proc speed::check_status {path} {
    set lines [split [string trim [read_text $path "run log"]] \n]
    if {![regexp {^status (\d+)$} [lindex $lines end] -> status]} { error "$path does not end in the run's exit status" }
    if {$status != 0} { error "the run of $path ended with status $status" }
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

# Clock periods of a deck, from its tstop={N*period}
proc speed::slice_periods {deck} {
    set text [read_text $deck deck]
    if {![regexp {\mtstop\s*=\s*\{\s*([0-9]+)\s*\*\s*period\s*\}} $text -> periods] || $periods < 1} {
        error "$deck sets no tstop={N*period}"
    }
    return $periods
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

# The same deck with rusage before the quit of its control block, unless it has it
proc speed::with_rusage {text} {
    if {[regexp -line {^rusage$} $text]} { return $text }
    set count [regsub -all -line {^quit$} $text "rusage\nquit" text]
    if {$count != 1} { error "the deck has $count quit lines, not one" }
    return $text
}

proc speed::run {args} {
    puts "+ [join $args]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} { error "[lindex $args 0] failed: $message" }
}

# Worktree of the reference commit, built
proc speed::prepare_reference {root hash} {
    set tree [file join $root build speed reference]

    # Replace the tree of an earlier run, and forget one that make clean removed
    if {[file exists $tree]} { run git -C $root worktree remove --force $tree }
    run git -C $root worktree prune
    file mkdir [file dirname $tree]
    run git -C $root worktree add --detach $tree $hash
    run make -C $tree

    # Have the reference's trim deck print its CPU time
    set deck [file join $tree benches trim.sp]
    set text [with_rusage [read_text $deck "trim deck"]]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $tree
}

proc speed::main {arguments} {
    variable corner
    if {[llength $arguments] > 1} { error "usage: speed.tcl ?COMMIT?" }
    set commit [expr {[llength $arguments] ? [lindex $arguments 0] : "85cae74"}]
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {exec git -C $root rev-parse --verify --quiet "$commit^{commit}"} hash]} { error "no commit '$commit'" }

    # Both trees, each with its own trim bench
    set trees [list $root [prepare_reference $root $hash]]
    set periods [lmap tree $trees {slice_periods [file join $tree benches trim.sp]}]

    # Start both runs together, so that both see the same load; signoff runs two
    # samples at least, and sample 1 is timed
    set commands {}
    foreach tree $trees name {current reference} {
        set log [file join $root build speed $name.log]
        puts "simulate the trim bench at $corner, mismatch samples 1 and 2, in $tree"
        append commands "( cd '$tree' && signoff sim signoff/spodix.toml trim --corner $corner --samples 2 -j 2 --out '[file join $root build speed runs $name]' > '$log' 2>&1 ; echo \"status \$?\" >> '$log' ) & "
    }
    exec bash -c "$commands wait"
    set seconds {}
    foreach name {current reference} {
        check_status [file join $root build speed $name.log]
        lappend seconds [analysis_seconds [run_log [file join $root build speed runs $name spec trim ${corner}_sample_1]]]
    }

    lassign $seconds current reference
    lassign $periods current_periods reference_periods
    puts "trim bench at $corner, mismatch sample 1, run side by side in the current tree and at $hash"
    puts [format "cpu_s = %.6g" $current]
    puts [format "cpu_s_per_period = %.6g" [expr {$current / $current_periods}]]
    puts [format "reference_cpu_s = %.6g" $reference]
    puts [format "reference_cpu_s_per_period = %.6g" [expr {$reference / $reference_periods}]]
    puts [format "cpu_ratio = %.6g" [expr {$current / $reference}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {speed::main $argv} message]} {
        puts stderr "speed: $message"
        exit 1
    }
}
