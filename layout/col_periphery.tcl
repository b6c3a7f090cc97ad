# sizes in um

source [file join [file dirname [info script]] shapes.tcl]

set slot_w 8.0
set bottom [edge_at col_periphery_bottom]
set left [edge_at col_periphery_left]

# The data-line buses run on Metal3 over the VDD plate, DL above DLB, far enough apart that they
# couple little and 0.3 um inside the plate.
set bus_pitch 1.5
set dl_y -3.98
set dlb_y [expr {$dl_y - $bus_pitch}]
set mux_h [expr {0.40 - $dlb_y}]
set select_h 3.09

# QA and QB tracks on Metal3, from the top of the predecoder slices, spaced wide to keep the NOR2
# loads low. A QB line serves only its four columns, so the four share one track. Column 0's two come
# first, so that its taps stay short under the data lines' Metal4.
set select_tracks {QA0 0.55 QB -0.20 QA1 -0.95 QA2 -1.70 QA3 -2.45}

# shapes and their mirror images about the column's centre line
proc mirrored {shapes} {
    global cell_w
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {$cell_w - $x2}] $y1 [expr {$cell_w - $x1}] $y2
    }
}

# contacts at a 0.7 um pitch along a tie strip
proc tie_contacts {type x1 x2 y} {
    for {set x [expr {$x1 + 0.25}]} {$x + 0.33 <= $x2} {set x [expr {$x + 0.7}]} {
        rect $type $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
    }
}

# Mux slice, under each column: the mux pair (NMOS above PMOS) between VSS ties and a VDD tie plate.
# It is drawn as a left half (BL, DL) and its mirror image (BLB, DLB), so both data lines meet the
# same junctions and the same wire. CS and CSB cross it on Metal2 where the core's edge puts them.
proc mux_slice {} {
    global cell_w dl_y dlb_y mux_h
    load mux_slice

    # wells and diffusion
    rect nwell 0.00 -$mux_h $cell_w -2.22
    mirrored {
        {ndiff 0.70 -1.91 1.30 -1.10}  {pdiff 0.70 -3.34 1.30 -2.53}
    }
    rects {
        {psd 0.30 -0.65 3.70 -0.35}  {nsd 0.30 -4.20 3.70 -3.80}
    }

    # poly
    rects {
        {poly 0.52 -1.57 3.48 -1.44}  {poly 1.57 -1.655 1.87 -1.355}  {poly 0.52 -3.00 3.48 -2.87}
        {poly 2.10 -3.085 2.40 -2.785}
    }

    # Metal1
    mirrored {
        {m1 0.85 -1.40 1.15 -1.10}  {m1 0.85 -3.34 1.15 -3.04}  {m1 0.92 -2.81 1.08 -1.63}
        {m1 0.30 -2.35 1.08 -2.05}
    }
    rects {
        {m1 0.00 -0.65 4.00 -0.35}  {m1 1.57 -1.655 1.87 -1.355}  {m1 2.10 -3.085 2.40 -2.785}
    }
    rect m1 0 -$mux_h $cell_w -3.58

    # Metal2 to Metal4, the data-line drops reaching below the lower bus
    mirrored {
        {m2 0.30 -2.45 0.60 -1.95}  {m3 0.30 -2.45 0.60 -1.95}  {m4 0.35 -2.35 0.55 -0.30}
    }
    mirrored [list [list m2 0.90 [expr {$dlb_y - 0.15}] 1.10 -1.10]]
    rect m2 1.62 -$mux_h 1.82 -0.30
    rect m2 2.15 -$mux_h 2.35 -0.30

    # a VDD shield between this column's DL drop and the left neighbour's DLB drop
    rect m2 -0.10 -$mux_h 0.10 -2.66
    via via1 0.00 -4.00

    # contacts and vias
    mirrored {
        {ndc 0.92 -1.33 1.08 -1.17}  {ndc 0.92 -1.84 1.08 -1.68}  {pdc 0.92 -2.76 1.08 -2.60}
        {pdc 0.92 -3.27 1.08 -3.11}  {via1 0.90 -1.35 1.10 -1.15}  {via1 0.90 -3.29 1.10 -3.09}
        {via1 0.35 -2.30 0.55 -2.10}  {via2 0.35 -2.30 0.55 -2.10}  {via3 0.35 -2.30 0.55 -2.10}
    }
    rects {
        {pc 1.64 -1.585 1.80 -1.425}  {pc 2.17 -3.015 2.33 -2.855}  {via1 1.62 -1.605 1.82 -1.405}
        {via1 2.15 -3.035 2.35 -2.835}
    }
    via via2 1.00 $dl_y
    via via2 3.00 $dlb_y
    tie_contacts psc 0.30 3.70 -0.50
    tie_contacts nsc 0.30 3.70 -4.00
}

# Select slice, under each mux slice: the inverter and NAND2 that drive CS and CSB (PMOS above NMOS),
# on the VDD plate above and a VSS tie rail below. The NAND2 takes QA and QB from below.
proc select_slice {} {
    global cell_w
    load select_slice

    # wells and diffusion
    rects {
        {nwell 0.00 -1.25 4.00 0.00}  {pdiff 0.40 -0.94 1.21 -0.34}  {pdiff 2.00 -0.74 3.32 -0.34}
        {ndiff 0.40 -1.86 1.21 -1.56}  {ndiff 2.00 -1.96 3.32 -1.56}  {psd 0.30 -3.09 3.70 -2.69}
    }

    # poly
    rects {
        {poly 0.74 -2.04 0.87 -0.16}  {poly 0.83 -1.39 1.13 -1.09}  {poly 2.34 -2.41 2.47 -0.16}
        {poly 2.255 -2.41 2.555 -2.11}  {poly 2.85 -2.41 2.98 -0.16}  {poly 2.765 -2.41 3.065 -2.11}
    }

    # Metal1
    rects {
        {m1 0.00 -3.09 4.00 -2.69}  {m1 0.98 -0.77 1.14 0.00}  {m1 2.58 -0.67 2.74 0.00}
        {m1 0.44 -1.84 0.66 -0.49}  {m1 2.07 -1.89 2.23 -0.41}  {m1 3.09 -1.35 3.25 -0.41}
        {m1 0.85 -1.35 3.25 -1.13}  {m1 0.98 -2.69 1.14 -1.58}  {m1 3.09 -1.89 3.46 -1.63}
        {m1 3.30 -2.69 3.46 -1.63}  {m1 2.255 -2.41 2.555 -2.11}  {m1 2.765 -2.41 3.065 -2.11}
    }

    # Metal2, CS turning to the inverter's output
    rects {
        {m2 -0.10 -0.75 0.10 0.00}
        {m2 1.62 -0.75 1.82 0.00}  {m2 0.40 -0.75 1.82 -0.53}  {m2 2.15 -1.39 2.35 0.00}
        {m2 2.305 -2.41 2.505 -2.11}  {m2 2.815 -2.41 3.015 -2.11}
    }

    # contacts and vias
    rects {
        {pdc 0.47 -0.72 0.63 -0.56}  {pdc 0.98 -0.72 1.14 -0.56}  {pdc 2.07 -0.62 2.23 -0.46}
        {pdc 2.58 -0.62 2.74 -0.46}  {pdc 3.09 -0.62 3.25 -0.46}  {ndc 0.47 -1.79 0.63 -1.63}
        {ndc 0.98 -1.79 1.14 -1.63}  {ndc 2.07 -1.84 2.23 -1.68}  {ndc 3.09 -1.84 3.25 -1.68}
        {pc 0.90 -1.32 1.06 -1.16}  {pc 2.325 -2.34 2.485 -2.18}  {pc 2.835 -2.34 2.995 -2.18}
        {via1 0.45 -0.74 0.65 -0.54}  {via1 2.15 -1.34 2.35 -1.14}  {via1 2.305 -2.36 2.505 -2.16}
        {via1 2.815 -2.36 3.015 -2.16}
    }
    tie_contacts psc 0.30 3.70 -2.89
}

# Predecoder slice: one NOR2 (NMOS above PMOS) in two columns, under the select slices' VSS rail,
# with its VDD tie strip. Its Metal2 taps keep clear of the NAND2 taps that cross the slice.
proc predecoder_slice {} {
    load predecoder_slice

    # wells and diffusion
    rects {
        {nwell 0.00 -3.45 8.00 -1.01}  {ndiff 4.06 -0.70 5.47 -0.40}  {pdiff 4.06 -2.12 5.47 -1.32}
        {nsd 0.30 -3.15 7.70 -2.75}
    }

    # poly
    rects {
        {poly 4.40 -2.30 4.53 -0.22}  {poly 3.70 -1.15 4.53 -0.85}  {poly 5.00 -2.51 5.13 -0.22}
        {poly 5.00 -2.51 5.85 -2.21}
    }

    # Metal1
    rects {
        {m1 0.00 -3.15 8.00 -2.75}  {m1 4.13 -0.68 4.29 0.00}  {m1 5.24 -0.68 5.40 0.00}
        {m1 4.685 -1.11 4.845 -0.42}  {m1 4.685 -1.11 5.40 -0.89}  {m1 5.24 -1.85 5.40 -0.89}
        {m1 3.70 -1.15 4.00 -0.85}  {m1 4.13 -2.75 4.29 -1.59}  {m1 5.55 -2.51 5.85 -2.21}
    }

    # Metal2
    rects {
        {m2 3.75 -1.15 3.95 -0.85}  {m2 4.90 -1.15 5.10 -0.85}  {m2 5.60 -2.51 5.80 -2.21}
    }

    # contacts and vias
    rects {
        {ndc 4.13 -0.63 4.29 -0.47}  {ndc 4.685 -0.63 4.845 -0.47}  {ndc 5.24 -0.63 5.40 -0.47}
        {pdc 4.13 -1.80 4.29 -1.64}  {pdc 5.24 -1.80 5.40 -1.64}  {pc 3.77 -1.08 3.93 -0.92}
        {pc 5.62 -2.44 5.78 -2.28}  {via1 3.75 -1.10 3.95 -0.90}  {via1 4.90 -1.10 5.10 -0.90}
        {via1 5.60 -2.46 5.80 -2.26}
    }
    tie_contacts nsc 0.30 7.70 -2.95
}

# A Metal2 tap from a cell's via pad at y1 .. y2 to a Metal3 track at y, at least 0.75 um long so
# that it meets the Metal2 minimum area.
proc tap {x y1 y2 y} {
    set low [expr {min($y1, $y - 0.15)}]
    set high [expr {max($y2, $y + 0.15)}]
    if {$high - $low < 0.75} {
        set low [expr {$high - 0.75}]
    }
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    via via2 $x $y
}

proc col_periphery {} {
    global cell_w columns slot_w bottom left select_tracks mux_h select_h dl_y dlb_y
    load col_periphery
    set width [expr {$columns * $cell_w}]
    set select_y [expr {-$mux_h}]
    set predecoder_y [expr {$select_y - $select_h}]

    # The edge table's bottom edge lies 0.36 um below the last address line. A mismatch stops the
    # script before it writes the GDS.
    set last [lindex [edge_pin col_periphery_left C3B] 1]
    if {abs($bottom - ($last - 0.46)) > 0.001} {
        error "edges.txt: col_periphery_bottom should be at [format %.2f [expr {$last - 0.46}]]"
    }

    for {set c 0} {$c < $columns} {incr c} {
        place mux_slice [expr {$c * $cell_w}] 0
        place select_slice [expr {$c * $cell_w}] $select_y
    }
    for {set k 0} {$k < $columns / 2} {incr k} {
        place predecoder_slice [expr {$k * $slot_w}] $predecoder_y
    }

    # QA and QB tracks, the NAND2 inputs and the predecoder outputs
    foreach {net dy} $select_tracks {
        set y [expr {$predecoder_y + $dy}]
        if {$net eq "QB"} {
            for {set k 0} {$k < 4} {incr k} {
                set track(QB$k) $y
                set x [expr {$k * 4 * $cell_w}]
                rect m3 [expr {$x + 2.6}] [expr {$y - 0.1}] [expr {$x + 15.2}] [expr {$y + 0.1}]
            }
        } else {
            set track($net) $y
            rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
        }
    }
    set y1 [expr {$select_y - 2.41}]
    set y2 [expr {$select_y - 2.11}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $cell_w}]
        tap [expr {$x + 2.405}] $y1 $y2 $track(QA[expr {$c % 4}])
        tap [expr {$x + 2.915}] $y1 $y2 $track(QB[expr {$c / 4}])
    }
    set y1 [expr {$predecoder_y - 1.15}]
    set y2 [expr {$predecoder_y - 0.85}]
    foreach net {QA0 QB0 QA1 QB1 QA2 QB2 QA3 QB3} k {0 1 2 3 4 5 6 7} {
        tap [expr {$k * $slot_w + 5.00}] $y1 $y2 $track($net)
    }

    # address lines from the left edge to the predecoder inputs, A at 3.85 and B at 5.70 in a slot
    set inputs {
        0 C1 C0  1 C3 C2  2 C1 C0B  3 C3 C2B  4 C1B C0  5 C3B C2  6 C1B C0B  7 C3B C2B
    }
    foreach {k a b} $inputs {
        set x [expr {$k * $slot_w}]
        set end($a) [expr {$x + 4.05}]
        set end($b) [expr {$x + 5.90}]
        tap [expr {$x + 3.85}] [expr {$predecoder_y - 1.15}] [expr {$predecoder_y - 0.85}] \
            [lindex [edge_pin col_periphery_left $a] 1]
        tap [expr {$x + 5.70}] [expr {$predecoder_y - 2.51}] [expr {$predecoder_y - 2.21}] \
            [lindex [edge_pin col_periphery_left $b] 1]
    }
    foreach net {C0 C0B C1 C1B C2 C2B C3 C3B} {
        set y [lindex [edge_pin col_periphery_left $net] 1]
        rect m3 [expr {$left + 0.3}] [expr {$y - 0.1}] $end($net) [expr {$y + 0.1}]
    }

    # Data-line buses. Every DL and DLB drop crosses both buses, and both lines leave on Metal4 from
    # above the upper bus, so that the two lines see the same wire.
    set dl_x [lindex [edge_pin col_periphery_bottom DL] 1]
    set dlb_x [lindex [edge_pin col_periphery_bottom DLB] 1]
    foreach {x y} [list $dl_x $dl_y $dlb_x $dlb_y] {
        rect m3 0.75 [expr {$y - 0.1}] [expr {$width - 0.75}] [expr {$y + 0.1}]
        rect m4 [expr {$x - 0.15}] [expr {$bottom + 0.3}] [expr {$x + 0.15}] [expr {$dl_y + 0.15}]
        via via3 $x $y
    }

    # Metal3 lines on VDD above DL's bus and below DLB's, so that each bus has the other on one side
    # and VDD on the other. Without them the nearest Metal3 below DLB would be QA0's track.
    foreach y [list [expr {$dl_y + 1.0}] [expr {$dlb_y - 1.0}]] {
        rect m3 -0.25 [expr {$y - 0.1}] [expr {$width + 0.25}] [expr {$y + 0.1}]
        for {set c 0} {$c <= $columns} {incr c} {
            via via2 [expr {$c * $cell_w}] $y
        }
    }

    # the shield right of column 15's DLB drop
    rect m2 [expr {$width - 0.10}] [expr {$select_y - 0.75}] [expr {$width + 0.10}] -2.66
    rect m1 $width $select_y [expr {$width + 0.25}] -3.58
    via via1 $width -4.00

    # The data lines' Metal4 passes over column 0's select slice, which a VDD plate on Metal3
    # screens, so that neither line couples to its gates.
    rect m3 -0.65 [expr {$select_y - 2.20}] 2.90 [expr {$select_y - 0.15}]
    via via2 -0.50 [expr {$select_y - 1.19}]

    # VSS and VDD rails carried to the spines at the ends
    set vss_y [expr {$predecoder_y + 0.20}]
    set vdd_y [expr {$predecoder_y - 2.95}]
    rect m1 [expr {$left + 0.3}] -0.65 0 -0.35
    rect m1 [expr {$left + 0.3}] [expr {$vss_y - 0.2}] 0 [expr {$vss_y + 0.2}]
    rect m1 -0.65 $select_y 0 -3.58
    rect m1 [expr {$left + 0.3}] [expr {$vdd_y - 0.2}] 0 [expr {$vdd_y + 0.2}]
    rect m1 $width -0.65 [expr {$width + 0.9}] -0.35
    rect m1 $width [expr {$vss_y - 0.2}] [expr {$width + 0.9}] [expr {$vss_y + 0.2}]
    rect m2 -1.05 [expr {$vss_y - 0.25}] -0.85 -0.35
    rect m2 -0.60 [expr {$vdd_y - 0.25}] -0.40 -3.58
    rect m2 [expr {$width + 0.65}] [expr {$vss_y - 0.25}] [expr {$width + 0.85}] -0.35
    foreach {x y} [list -0.95 -0.50 -0.95 $vss_y -0.50 -4.02 -0.50 $vdd_y \
            [expr {$width + 0.75}] -0.50 [expr {$width + 0.75}] $vss_y] {
        via via1 $x $y
    }

    # the missing neighbours' bit lines, on VSS, reach as far as the bit lines do
    foreach entry [edge_pins core_bottom] {
        lassign $entry net layer centre line_w
        if {$net ne "VSS"} {
            continue
        }
        set spine [expr {$centre < 0 ? -1.05 : $width + 0.85}]
        set near [expr {$centre < 0 ? $centre + 0.15 : $centre - 0.15}]
        rect $layer [expr {$centre - $line_w / 2.0}] -2.35 [expr {$centre + $line_w / 2.0}] 0
        label VSS c $layer
        rect m3 [expr {$centre - 0.15}] -2.45 [expr {$centre + 0.15}] -1.95
        rect m2 [expr {min($spine, $near)}] -2.45 [expr {max($spine, $near)}] -1.95
        via via2 $centre -2.20
        via via3 $centre -2.20
    }

    # ports in the order of the schematic, each on its edge where the edge table puts it
    foreach net {C0 C0B C1 C1B C2 C2B C3 C3B} {
        edge_port col_periphery_left $net 0.5
    }
    foreach name {BL BLB} {
        for {set c 0} {$c < $columns} {incr c} {
            edge_port core_bottom $name$c -0.5
        }
    }
    edge_port col_periphery_bottom DL 0.5
    edge_port col_periphery_bottom DLB 0.5
    foreach name {CS CSB} {
        for {set c 0} {$c < $columns} {incr c} {
            edge_port core_bottom $name$c -0.5
        }
    }
    edge_port col_periphery_left VDD 0.5
    edge_port col_periphery_left VSS 0.5
}

mux_slice
select_slice
predecoder_slice
col_periphery

file mkdir build/layout
cd build/layout
foreach cell {mux_slice select_slice predecoder_slice col_periphery} {
    load $cell
    save $cell
}
gds write col_periphery.gds
quit -noprompt
