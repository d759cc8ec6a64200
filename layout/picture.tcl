# Spodix layout pictures
# Writes doc/CELL_layout.png from build/layout/CELL/CELL.mag (make picture); the PNGs are committed.

package require png

set root [file normalize [file join [file dirname [info script]] ..]]

# Layers from the bottom up, with their colours
set colours {
    nwell #e0d8a0
    ndiff #40a040 ndiffc #40a040 psubdiff #60b060 psubdiffcont #60b060
    pdiff #b08040 pdiffc #b08040 nsubdiff #c09050 nsubdiffcont #c09050
    poly #d03030 polycont #d03030 nmos #d03030 pmos #d03030
    metal1 #3050d0 via1 #3050d0
    metal2 #c040c0 via2 #c040c0
    metal3 #30b0b0 via3 #30b0b0
    metal4 #e09030 via4 #e09030
    metal5 #909090 mimcap #505050 mimcapcontact #505050
    metal6 #808030 via5 #808030
}

# Draw one cell at a given pixel size in um
proc picture {cell pixel} {
    global root colours

    # Flatten the drawn cell, because plot pnm draws nothing without display styles
    cd [file join $root build layout $cell]
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    save ${cell}_flat
    puts "reading ${cell}_flat.mag"

    # Collect the rectangles of each layer, in um
    set scale 0.01
    set layer ""
    set shapes [dict create]
    set file [open ${cell}_flat.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    file delete ${cell}_flat.mag

    # Find the extent
    set left 1e9; set bottom 1e9; set right -1e9; set top -1e9
    dict for {layer list} $shapes {
        if {![dict exists $colours $layer]} continue
        foreach shape $list {
            lassign $shape x1 y1 x2 y2
            set left [expr {min($left, $x1 * $scale)}]
            set bottom [expr {min($bottom, $y1 * $scale)}]
            set right [expr {max($right, $x2 * $scale)}]
            set top [expr {max($top, $y2 * $scale)}]
        }
    }
    set width [expr {int(ceil(($right - $left) / $pixel)) + 1}]
    set height [expr {int(ceil(($top - $bottom) / $pixel)) + 1}]
    puts "drawing $width x $height pixels"

    # Paint each layer half over what lies below
    set red [lrepeat [expr {$width * $height}] 255]
    set green $red
    set blue $red
    foreach {layer colour} $colours {
        if {![dict exists $shapes $layer]} continue
        scan $colour #%2x%2x%2x r g b
        foreach shape [dict get $shapes $layer] {
            lassign $shape x1 y1 x2 y2
            set i1 [expr {int(($x1 * $scale - $left) / $pixel)}]
            set i2 [expr {max($i1, int(($x2 * $scale - $left) / $pixel) - 1)}]
            set j1 [expr {int(($top - $y2 * $scale) / $pixel)}]
            set j2 [expr {max($j1, int(($top - $y1 * $scale) / $pixel) - 1)}]
            for {set j $j1} {$j <= $j2} {incr j} {
                for {set i $i1} {$i <= $i2} {incr i} {
                    set k [expr {$j * $width + $i}]
                    lset red $k [expr {([lindex $red $k] + $r) / 2}]
                    lset green $k [expr {([lindex $green $k] + $g) / 2}]
                    lset blue $k [expr {([lindex $blue $k] + $b) / 2}]
                }
            }
        }
    }

    # Write the PNG
    set rows {}
    for {set j 0} {$j < $height} {incr j} {
        set row {}
        for {set i 0} {$i < $width} {incr i} {
            set k [expr {$j * $width + $i}]
            lappend row [format #%02x%02x%02x [lindex $red $k] [lindex $green $k] [lindex $blue $k]]
        }
        lappend rows $row
    }
    set png [file join $root doc ${cell}_layout.png]
    puts "writing $png"
    png::write $png $rows
}

# Draw the core and the leaf cells
picture ota 0.3
picture tgate 0.1
picture tgate_small 0.1
picture bias 0.2
quit -noprompt
