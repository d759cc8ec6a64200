Clock generator node list
.control
set nodes = ( xdut.net1 )
set nodes = ( $nodes strobe )
quit
.endc
.end
