# Comparator threshold figures

source [file join [file dirname [info script]] .. scripts comparator.tcl]

comparator::print [comparator::figures [file join $env(SIGNOFF_DIR) comparator.dat] $env(SIGNOFF_VDD)]
