# sizes in um

set columns 16
set cell_w 4.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc rects {shapes} {
    foreach shape $shapes {
        rect {*}$shape
    }
}

# a via on a 0.2 um square centred at x y
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y {orientation 0}} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent $x $y $orientation
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the shared edges, read once from edges.txt beside this file
set edge_table [file join [file dirname [info script]] edges.txt]

proc edge_lines {} {
    global edge_table
    set handle [open $edge_table]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    close $handle
    return $lines
}

# the coordinate of an edge along its axis
proc edge_at {edge} {
    foreach fields [edge_lines] {
        if {[lindex $fields 0] eq "edge" && [lindex $fields 1] eq $edge} {
            return [lindex $fields 3]
        }
    }
    error "edges.txt: no edge $edge"
}

proc edge_axis {edge} {
    foreach fields [edge_lines] {
        if {[lindex $fields 0] eq "edge" && [lindex $fields 1] eq $edge} {
            return [lindex $fields 2]
        }
    }
    error "edges.txt: no edge $edge"
}

# net, layer, centre and width of every pin on an edge, column lines repeated in each column
proc edge_pins {edge} {
    global columns cell_w
    set pins {}
    foreach fields [edge_lines] {
        lassign $fields kind name net layer centre width
        if {$name ne $edge} {
            continue
        }
        switch $kind {
            pin {
                lappend pins [list $net $layer $centre $width]
            }
            column {
                for {set c 0} {$c < $columns} {incr c} {
                    lappend pins [list $net$c $layer [expr {$c * $cell_w + $centre}] $width]
                }
            }
            edge {}
            default {
                error "edges.txt: unknown kind $kind"
            }
        }
    }
    if {$pins eq {}} {
        error "edges.txt: no pins on $edge"
    }
    return $pins
}

# layer, centre and width of one net's pin on an edge
proc edge_pin {edge net} {
    foreach entry [edge_pins $edge] {
        if {[lindex $entry 0] eq $net} {
            return [lrange $entry 1 end]
        }
    }
    error "edges.txt: no pin $net on $edge"
}

# A port on an edge, reaching depth into the block: up or right for a positive depth, down or left for
# a negative one. A y edge is horizontal and its pins are placed along x, an x edge the other way.
proc edge_port {edge net depth} {
    lassign [edge_pin $edge $net] layer centre width
    set at [edge_at $edge]
    lassign [lsort -real [list $at [expr {$at + $depth}]]] inner1 inner2
    set along1 [expr {$centre - $width / 2.0}]
    set along2 [expr {$centre + $width / 2.0}]
    if {[edge_axis $edge] eq "y"} {
        pin $net $layer $along1 $inner1 $along2 $inner2
    } else {
        pin $net $layer $inner1 $along1 $inner2 $along2
    }
}
