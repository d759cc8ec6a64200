# Trim logic tests

namespace eval logic {}

# Compile the sequencer testbench against one RTL file and return what it prints
proc logic::bench {rtl} {
    global here scratch
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool not found" }
    }
    set image [file join $scratch spodix_trim_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image [file join $here logic spodix_trim_tb.sv] $rtl 2>@1} message]} {
        error "iverilog failed: $message"
    }
    catch {exec vvp -n $image 2>@1} output
    return $output
}

proc logic::passed {output} {
    expr {[regexp -line {^PASS$} $output] && ![regexp -line {^FAIL} $output]}
}

# Apply a planted fault to a copy of the sequencer
proc logic::planted {patch} {
    global root scratch
    if {[auto_execok patch] eq ""} { error "patch not found" }
    set copy [file join $scratch [file rootname [file tail $patch]].sv]
    file copy -force [file join $root rtl spodix_trim.sv] $copy
    if {[catch {exec patch --quiet --no-backup-if-mismatch $copy $patch 2>@1} message]} {
        error "planted fault [file tail $patch] does not apply: $message"
    }
    return $copy
}

# Sequencer
puts "running the sequencer testbench"
set status [catch {logic::bench [file join $root rtl spodix_trim.sv]} output]
foreach line [split $output \n] {
    if {[regexp {^(release|PASS|FAIL)} $line]} { puts "     $line" }
}
check "sequencer testbench passes" {!$status && [logic::passed $output]}

# Planted faults
foreach patch [lsort [glob -directory [file join $here faults logic] *.patch]] {
    set name [file rootname [file tail $patch]]
    puts "running the testbench on the fault $name"
    set status [catch {logic::bench [logic::planted $patch]} output]
    check "testbench refuses $name" {!$status && ![logic::passed $output] && [regexp -line {^FAIL} $output]}
}

# Broken inputs
set path [file join $scratch spodix_trim_garbled.sv]
set file [open $path w]
puts $file "module spodix_trim (input logic clk"
close $file
check_error "compile error reported" {logic::bench $path} "iverilog failed*"
check_error "missing RTL reported" {logic::bench [file join $scratch no_such_file.sv]} "iverilog failed*"
