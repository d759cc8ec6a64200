# Clock generator node list tests

source [file join $root scripts clkgen_nodes.tcl]
set cases [file join $here cases]
set inputs {vdd vss clk run ramp1 ramp2 ramp3}

# Nets and nodes of known files
lassign [clkgen_nodes::netlist_nets [file join $cases clkgen_nodes.spice]] nets ports
check "nets of a known netlist" {$nets eq {clk net1 strobe vdd vss}}
check "ports of the same netlist" {$ports eq {vdd vss clk strobe}}
check "nodes of a known deck" {[clkgen_nodes::bench_nodes [file join $cases clkgen_nodes.sp]] eq {xdut.net1 strobe}}

# Coverage, both ways round
check "a full list leaves nothing out" {[clkgen_nodes::missing [file join $cases clkgen_nodes.spice] [file join $cases clkgen_nodes.sp] xdut $inputs] eq {}}
check "a short list names the output it lacks" {[clkgen_nodes::missing [file join $cases clkgen_nodes.spice] [file join $cases clkgen_nodes_short.sp] xdut $inputs] eq {strobe}}

# Missing or garbled inputs
check_error "a missing netlist fails" {clkgen_nodes::netlist_nets [file join $cases none.spice]} "*no netlist*"
check_error "a netlist without a top fails" {clkgen_nodes::netlist_nets [file join $cases clkgen_nodes.sp]} "*no top subcircuit*"
check_error "a deck without a list fails" {clkgen_nodes::bench_nodes [file join $cases clkgen_nodes.spice]} "*sets no nodes*"
check_error "a device of an unknown model fails" {
    set path [file join $scratch garbled_nodes.spice]
    set handle [open $path w]
    puts $handle "**.subckt clkgen vdd vss\nXM1 a b c d nfet w=1u\n**.ends"
    close $handle
    clkgen_nodes::netlist_nets $path
} "*no known model*"

# The bench scans every net of the built generator
check "the clkgen bench covers the built netlist" {[clkgen_nodes::missing [file join $root build xschem clkgen.spice] [file join $root benches clkgen.sp] xdut $inputs] eq {}}
