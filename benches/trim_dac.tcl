# Trim DAC search residual

namespace eval trim_dac {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable bits 6
    variable start 32
}

# Read the offset of one operating point and print it with a tag
proc trim_dac::read_point {tag} {
    return [list "op" "let offset = v(out) - v(vcm)" \
        "echo \"trim_dac $tag \$code \$th \$&offset\""]
}

# Write the deck: the OTA in unity gain on the bias cell, code and th at the rails
# The search, the readings at th low and the optional walk run as operating points
# in one .control block. Its state lives in shell variables, because a vector made
# with let belongs to the plot of the last op and is gone after the next one.
proc trim_dac::deck {header netlist vdd walk} {
    variable bits
    variable start
    set lines [list "Spodix trim DAC residual" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "* Supplies and the 1 uA reference" \
        "vvdd vdd 0 {vdd}" \
        "iref vdd ibias 1u" \
        "xbias vdd 0 ibias vb1 vb2 vb3 bias" \
        "" \
        "* Mid-supply input through 1 kOhm" \
        "vmid mid 0 {vdd/2}" \
        "rvcm mid vcm 1k" \
        "" \
        "* OTA3's bias line, out tied to inn"]
    set ports {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend ports t$bit }
    lappend lines "xdut vdd 0 vb3 vcm out out [join $ports] th ota"
    foreach port [concat $ports th] { lappend lines "v$port $port 0 0" }

    # Tighten reltol, because at the configuration's 1e-3 an operating point of out
    # may settle anywhere within about 0.6 mV, an LSB, and then depends on its path.
    # 1e-5 leaves some 6 uV, a hundredth of an LSB.
    lappend lines "" ".control" "set num_threads=1" "option reltol=1e-5" "let high = $vdd"

    # Set the code in shell variable code
    set apply {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend apply "let level = high * (floor(\$code / [expr {1 << $bit}]) - 2 * floor(\$code / [expr {2 << $bit}]))" \
            "alter vt$bit dc = \$&level"
    }

    # Search with th high: keep a trial bit while out stays above vcm
    lappend lines "alter vth dc = \$&high" "set th = 1" "set kept = 0" "set weight = $start"
    lappend lines "repeat $bits" \
        "let trial = \$kept + \$weight" "set code = \"\$&trial\""
    lappend lines {*}$apply {*}[read_point search]
    lappend lines "if offset > 0" "set kept = \"\$code\"" "end" \
        "let half = \$weight / 2" "set weight = \"\$&half\"" "end"

    # Read the final code with th low
    lappend lines "alter vth dc = 0" "set th = 0" "set code = \"\$kept\""
    lappend lines {*}$apply {*}[read_point final]

    # Step one LSB towards the null on that reading
    if {$walk} {
        set top [expr {(1 << $bits) - 1}]
        lappend lines "let next = \$code - 1" "if offset > 0" "let next = \$code + 1" "end" \
            "if next > $top" "let next = $top" "end" "if next < 0" "let next = 0" "end" \
            "set code = \"\$&next\""
        lappend lines {*}$apply {*}[read_point walk]
    }

    # Read the ends of the range and both sides of the mid-scale step
    foreach code [list 0 [expr {(1 << $bits) - 1}] [expr {$start - 1}] $start] {
        lappend lines "set code = $code" {*}$apply {*}[read_point point]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Turn the tagged lines of an ngspice log into the figures
# Every search step is checked against the rule, so a garbled or partial log fails.
proc trim_dac::figures {text {walk 0}} {
    variable number
    variable bits
    variable start
    set search {}
    set points [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "trim_dac *" $line]} continue
        set fields [lrange $line 1 end]
        if {[llength $fields] != 4} { error "unparsed line '$line'" }
        lassign $fields tag code th offset
        foreach value [list $code $th $offset] {
            if {![regexp $number $value]} { error "not a finite number '$value' in '$line'" }
        }
        set code [expr {round($code)}]
        set th [expr {round($th)}]
        switch -- $tag {
            search { lappend search [list $code $th $offset] }
            final - walk - point {
                if {$th != 0} { error "$tag reading with th high in '$line'" }
                dict set points $tag,$code $offset
                if {$tag ne "point"} { dict set points $tag $code }
            }
            default { error "unknown tag '$tag' in '$line'" }
        }
    }

    # Replay the search
    if {[llength $search] != $bits} { error "[llength $search] search steps, not $bits" }
    set kept 0
    set weight $start
    foreach step $search {
        lassign $step code th offset
        if {$th != 1} { error "search step at code $code with th low" }
        if {$code != $kept + $weight} { error "search tried code $code where the rule gives [expr {$kept + $weight}]" }
        if {$offset > 0} { set kept $code }
        set weight [expr {$weight / 2}]
    }
    if {![dict exists $points final]} { error "no final reading" }
    if {[dict get $points final] != $kept} { error "final code [dict get $points final] where the search gives $kept" }

    # Scale by the LSB of the whole range
    set top [expr {(1 << $bits) - 1}]
    foreach code [list 0 $top [expr {$start - 1}] $start] {
        if {![dict exists $points point,$code]} { error "no reading at code $code" }
    }
    set lsb [expr {([dict get $points point,0] - [dict get $points point,$top]) / double($top)}]
    if {$lsb <= 0} { error "the offset does not fall from code 0 to code $top" }
    set residual [expr {[dict get $points final,$kept] / $lsb}]
    set step [expr {([dict get $points point,[expr {$start - 1}]] - [dict get $points point,$start]) / $lsb}]
    set figures [dict create trim_residual_lsb $residual midscale_step_lsb $step \
        trim_code $kept lsb_mv [expr {1000.0 * $lsb}]]

    # Residual after the walk
    if {$walk} {
        if {![dict exists $points walk]} { error "no walk reading" }
        set walked [dict get $points walk]
        set expected [expr {[dict get $points final,$kept] > 0 ? min($kept + 1, $top) : max($kept - 1, 0)}]
        if {$walked != $expected} { error "walk to code $walked where the rule gives $expected" }
        dict set figures walk_residual_lsb [expr {[dict get $points walk,$walked] / $lsb}]
        dict set figures walk_code $walked
    }
    return $figures
}

# Read an ngspice log, refusing one that reports a failure
proc trim_dac::read_log {path} {
    if {![file isfile $path]} { error "no ngspice log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach pattern {{\merror\M} {no convergence} {aborted} {timestep too small}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text failure]} { error "ngspice: $failure" }
    }
    return $text
}

proc trim_dac::run {walk} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set deck [file join $env(SIGNOFF_DIR) trim_dac.sp]
    set log [file join $env(SIGNOFF_DIR) trim_dac.log]

    # Write and run the deck
    set handle [open $deck w]
    puts -nonewline $handle [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $walk]
    close $handle
    puts "running $deck"
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    if {$status} { error "ngspice failed: $message" }
    set text [read_log $log]

    # Print the figures
    set figures [figures $text $walk]
    dict for {name value} $figures {
        if {[string match *code $name]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_dac::run [expr {"walk" in $argv}]} message]} {
        puts stderr "trim_dac: $message"
        exit 1
    }
}
