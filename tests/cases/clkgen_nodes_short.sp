Clock generator node list without the output
.control
set nodes = ( xdut.net1 )
quit
.endc
.end
