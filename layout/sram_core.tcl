# sizes in um

source [file join [file dirname [info script]] shapes.tcl]

set cell_h 1.8
set strap_h 0.78
set precharge_h 9.76
set rows 16
set block 8

# shapes and their copies turned 180 degrees about the bit cell's centre
proc twins {shapes} {
    global cell_w cell_h
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {$cell_w - $x2}] [expr {$cell_h - $y2}] [expr {$cell_w - $x1}] [expr {$cell_h - $y1}]
    }
}

# Bit cell. The left half (Q) is drawn and the right half (QB) is its twin turned about the
# centre, so BL and BLB see the same shapes. Each access gate has its own contact to the word line.
proc bitcell {} {
    load bitcell

    # wells and diffusion
    twins {
        {nwell 1.18 0.00 2.82 1.80}  {ndiff 0.52 0.00 0.87 0.87}  {ndiff 0.52 0.87 0.72 1.40}
        {ndiff 0.52 1.40 0.82 1.80}  {pdiff 1.49 0.00 1.79 0.33}  {pdiff 1.49 0.33 1.69 0.82}
        {pdiff 1.49 0.82 1.79 1.12}
    }

    # poly
    twins {
        {poly 0.34 0.40 1.31 0.53}  {poly 1.31 0.40 1.87 0.75}  {poly 1.87 0.40 2.21 0.60}
        {poly 1.49 1.20 1.79 1.50}  {poly 0.10 0.94 0.90 1.07}  {poly 0.10 0.75 0.40 1.07}
    }

    # Metal1
    twins {
        {m1 0.00 0.00 0.80 0.31}  {m1 0.59 0.59 1.72 0.85}  {m1 1.56 0.59 1.72 1.48}
        {m1 0.59 1.225 0.865 1.80}  {m1 0.00 0.75 0.40 1.06}  {m1 1.56 0.00 2.045 0.31}
    }

    # Metal2 to Metal4
    twins {
        {m2 0.00 0.00 0.40 0.40}  {m2 0.00 0.68 0.40 1.12}  {m2 0.66 0.00 0.86 1.80}
        {m2 1.80 0.00 2.00 1.80}  {m3 0.00 0.00 4.00 0.35}  {m3 0.00 0.775 2.00 1.025}
    }

    # contacts and vias
    twins {
        {ndc 0.59 0.10 0.75 0.26}  {ndc 0.59 0.64 0.75 0.80}  {ndc 0.59 1.54 0.75 1.70}
        {pdc 1.56 0.10 1.72 0.26}  {pdc 1.56 0.89 1.72 1.05}  {pc 0.17 0.82 0.33 0.98}
        {pc 1.56 1.27 1.72 1.43}  {via1 0.15 0.105 0.35 0.305}  {via1 0.15 0.80 0.35 1.00}
        {via1 0.66 1.27 0.86 1.47}  {via1 1.80 0.105 2.00 0.305}  {via2 0.15 0.105 0.35 0.305}
        {via2 0.15 0.80 0.35 1.00}
    }
}

# Substrate and N-well ties between blocks of rows, with a VDD strap on Metal3. The tie metal
# keeps clear of both bit lines alike.
proc strap {} {
    load strap

    # wells and diffusion
    rects {
        {nwell 1.18 0.00 2.82 0.78}  {nsd 1.42 0.24 2.58 0.54}  {psd 0.00 0.24 0.84 0.54}
        {psd 3.16 0.24 4.00 0.54}
    }

    # Metal1
    rects {
        {m1 1.42 0.24 2.58 0.54}  {m1 0.00 0.24 0.36 0.54}  {m1 3.64 0.24 4.00 0.54}
    }

    # Metal2 to Metal4
    rects {
        {m2 0.66 0.00 0.86 0.78}  {m2 3.14 0.00 3.34 0.78}  {m2 1.80 0.00 2.20 0.78}
        {m3 0.00 0.24 4.00 0.54}
    }

    # contacts and vias
    rects {
        {nsc 1.52 0.31 1.68 0.47}  {nsc 2.32 0.31 2.48 0.47}  {psc 0.15 0.31 0.31 0.47}
        {psc 3.69 0.31 3.85 0.47}  {via1 1.90 0.29 2.10 0.49}  {via2 1.90 0.29 2.10 0.49}
    }
}

# Precharge column: the precharge and equaliser devices at the bottom, then the transmission gates
# and OAI21 (NMOS below PMOS), then the NAND2 and inverter (PMOS below NMOS). The bit lines cross
# it on Metal4, clear of the column's own Metal2 signals, and a dummy PCHB leg under BLB matches the
# one under BL. A Metal3 bus over the precharge devices carries VDDPRE along the row.
proc precharge {} {
    load precharge

    # wells and diffusion
    rects {
        {nwell 0.00 0.99 4.00 2.57}  {nwell 0.00 5.43 4.00 7.91}  {pdiff 1.085 1.30 1.80 1.70}
        {pdiff 1.80 1.35 2.20 1.65}  {pdiff 2.20 1.30 2.915 1.70}  {nsd 1.00 2.03 3.00 2.33}
        {ndiff 0.30 4.21 3.86 4.41}  {ndiff 0.30 4.16 0.68 4.46}  {ndiff 0.95 4.16 1.41 4.46}
        {ndiff 1.68 4.16 2.09 4.46}  {ndiff 2.36 4.16 2.72 4.46}  {ndiff 2.99 4.16 3.29 4.46}
        {ndiff 3.56 4.16 3.86 4.46}  {pdiff 0.30 5.74 2.42 6.04}  {pdiff 2.42 5.74 3.89 6.34}
        {nsd 1.90 6.67 3.70 6.97}  {pdiff 1.055 7.30 3.295 7.60}  {ndiff 1.055 8.27 3.265 8.47}
        {ndiff 1.055 8.22 1.41 8.52}  {ndiff 1.68 8.22 2.065 8.52}  {ndiff 2.965 8.22 3.265 8.52}
    }

    # poly
    rects {
        {poly 1.425 0.99 1.555 1.88}  {poly 1.935 0.99 2.065 1.88}  {poly 2.445 0.99 2.575 1.88}
        {poly 1.115 0.99 2.885 1.12}  {poly 1.115 0.37 1.245 1.12}  {poly 1.03 0.07 1.33 0.37}
        {poly 2.755 0.37 2.885 1.12}  {poly 2.67 0.07 2.97 0.37}  {poly 0.75 4.03 0.88 5.19}
        {poly 0.75 5.06 1.67 5.19}  {poly 1.42 5.06 1.67 7.67}  {poly 1.395 7.67 1.695 7.97}
        {poly 1.48 7.97 1.61 8.65}  {poly 1.48 4.03 1.61 4.58}  {poly 1.395 4.58 1.695 4.88}
        {poly 0.665 5.37 0.965 5.67}  {poly 0.69 5.67 0.94 6.22}  {poly 0.75 6.22 0.88 7.67}
        {poly 0.665 7.67 0.965 7.97}  {poly 2.075 3.79 2.375 4.09}  {poly 2.16 4.09 2.29 5.10}
        {poly 2.10 5.10 2.35 6.22}  {poly 2.65 2.85 2.95 3.15}  {poly 2.79 3.15 2.92 5.10}
        {poly 2.73 5.10 2.98 6.52}  {poly 3.33 3.29 3.63 3.59}  {poly 3.36 3.59 3.49 5.10}
        {poly 3.30 5.10 3.55 6.52}  {poly 2.075 7.12 2.325 7.97}  {poly 2.135 7.97 2.265 8.59}
        {poly 2.10 8.59 2.40 8.89}  {poly 2.705 7.12 2.955 7.97}  {poly 2.765 7.97 2.895 8.59}
        {poly 2.60 8.59 2.90 8.89}
    }

    # Metal1
    rects {
        {m1 0.00 2.03 4.00 2.27}  {m1 0.00 2.45 4.00 2.69}  {m1 0.00 6.67 4.00 6.97}
        {m1 0.00 9.36 4.00 9.66}  {m1 1.03 0.07 1.33 0.37}  {m1 2.67 0.07 2.97 0.37}
        {m1 0.30 0.55 1.825 0.76}  {m1 1.665 0.55 1.825 1.63}  {m1 2.175 0.55 3.70 0.76}
        {m1 2.175 0.55 2.335 1.63}  {m1 1.155 1.37 1.315 2.03}  {m1 2.685 1.37 2.845 2.03}
        {m1 0.135 2.92 2.88 3.08}  {m1 2.72 2.87 2.88 3.13}  {m1 0.135 2.895 0.425 3.105}
        {m1 3.40 3.31 3.865 3.57}  {m1 2.145 3.86 2.855 4.02}  {m1 2.145 3.81 2.305 4.07}
        {m1 2.645 3.755 2.855 4.045}  {m1 3.06 2.69 3.22 4.44}  {m1 0.37 4.18 0.53 6.02}
        {m1 0.135 5.195 0.53 5.405}  {m1 0.735 4.60 0.895 5.65}  {m1 0.735 4.60 1.625 4.86}
        {m1 1.035 4.10 1.325 4.415}  {m1 1.075 5.745 1.285 6.18}  {m1 1.83 4.18 1.99 6.02}
        {m1 1.83 4.96 3.82 5.12}  {m1 3.66 4.96 3.82 6.02}  {m1 2.41 4.23 2.67 4.39}
        {m1 2.46 4.39 2.62 4.78}  {m1 3.63 4.18 3.79 4.78}  {m1 2.46 4.62 3.79 4.78}
        {m1 2.46 5.76 2.62 6.67}  {m1 1.805 6.94 1.965 7.53}  {m1 1.755 7.37 2.015 7.53}
        {m1 3.065 6.94 3.225 7.53}  {m1 3.015 7.37 3.275 7.53}  {m1 1.125 7.32 1.285 8.50}
        {m1 0.685 7.74 1.285 7.90}  {m1 1.465 7.69 1.625 7.95}  {m1 1.465 7.74 3.195 7.90}
        {m1 2.435 7.32 2.595 7.90}  {m1 3.035 7.74 3.195 8.50}  {m1 1.805 8.24 1.965 9.36}
        {m1 2.145 8.54 2.355 8.97}  {m1 2.645 8.54 2.855 8.97}
    }

    # Metal2 to Metal4
    rects {
        {m2 0.66 9.255 0.86 9.76}  {m2 3.14 9.255 3.34 9.76}  {m2 0.30 0.415 0.60 0.895}
        {m2 3.40 0.415 3.70 0.895}  {m2 1.08 0.075 1.28 6.035}  {m2 2.72 0.075 2.92 1.20}
        {m2 1.62 0.00 1.82 3.585}  {m2 2.15 0.00 2.35 8.885}  {m2 0.13 2.76 0.43 3.24}
        {m2 3.57 3.20 3.87 3.68}  {m2 2.63 3.60 2.87 4.20}  {m2 0.13 5.06 0.43 5.54}
        {m2 2.63 8.44 2.87 9.04}  {m2 0.35 1.91 0.65 2.39}  {m2 3.35 1.91 3.65 2.39}
        {m3 0.00 1.10 4.00 2.60}  {m3 1.575 2.90 4.425 3.10}  {m3 -0.425 3.34 1.865 3.54}
        {m3 0.00 3.80 4.00 4.00}  {m3 0.00 5.20 4.00 5.40}  {m3 0.00 8.64 4.00 8.84}
        {m3 0.26 0.465 0.64 0.845}  {m3 3.36 0.465 3.74 0.845}  {m3 0.57 9.21 0.95 9.59}
        {m3 3.05 9.21 3.43 9.59}  {m4 0.35 0.00 0.55 9.505}  {m4 0.35 9.295 0.905 9.505}
        {m4 3.45 0.00 3.65 9.505}  {m4 3.095 9.295 3.65 9.505}
    }

    # contacts and vias
    rects {
        {pdc 1.155 1.42 1.315 1.58}  {pdc 1.665 1.42 1.825 1.58}  {pdc 2.175 1.42 2.335 1.58}
        {pdc 2.685 1.42 2.845 1.58}  {nsc 1.42 2.10 1.58 2.26}  {nsc 1.92 2.10 2.08 2.26}
        {nsc 2.42 2.10 2.58 2.26}  {ndc 0.37 4.23 0.53 4.39}  {ndc 1.10 4.23 1.26 4.39}
        {ndc 1.83 4.23 1.99 4.39}  {ndc 2.46 4.23 2.62 4.39}  {ndc 3.06 4.23 3.22 4.39}
        {ndc 3.63 4.23 3.79 4.39}  {pdc 0.37 5.81 0.53 5.97}  {pdc 1.10 5.81 1.26 5.97}
        {pdc 1.83 5.81 1.99 5.97}  {pdc 2.46 5.81 2.62 5.97}  {pdc 3.66 5.81 3.82 5.97}
        {nsc 2.12 6.74 2.28 6.90}  {nsc 2.72 6.74 2.88 6.90}  {nsc 3.32 6.74 3.48 6.90}
        {pdc 1.125 7.37 1.285 7.53}  {pdc 1.805 7.37 1.965 7.53}  {pdc 2.435 7.37 2.595 7.53}
        {pdc 3.065 7.37 3.225 7.53}  {ndc 1.125 8.29 1.285 8.45}  {ndc 1.805 8.29 1.965 8.45}
        {ndc 3.035 8.29 3.195 8.45}  {pc 1.10 0.14 1.26 0.30}  {pc 2.74 0.14 2.90 0.30}
        {pc 2.72 2.92 2.88 3.08}  {pc 3.40 3.36 3.56 3.52}  {pc 2.145 3.86 2.305 4.02}
        {pc 1.465 4.65 1.625 4.81}  {pc 0.735 5.44 0.895 5.60}  {pc 0.735 7.74 0.895 7.90}
        {pc 1.465 7.74 1.625 7.90}  {pc 2.17 8.66 2.33 8.82}  {pc 2.67 8.66 2.83 8.82}
        {via1 1.08 0.12 1.28 0.32}  {via1 2.72 0.12 2.92 0.32}  {via1 0.35 0.555 0.55 0.755}
        {via1 3.45 0.555 3.65 0.755}  {via1 0.18 2.90 0.38 3.10}  {via1 3.62 3.34 3.82 3.54}
        {via1 2.65 3.80 2.85 4.00}  {via1 1.08 4.21 1.28 4.41}  {via1 1.08 5.79 1.28 5.99}
        {via1 0.18 5.20 0.38 5.40}  {via1 2.15 8.64 2.35 8.84}  {via1 2.65 8.64 2.85 8.84}
        {via2 0.18 2.90 0.38 3.10}  {via2 3.62 3.34 3.82 3.54}  {via2 2.65 3.80 2.85 4.00}
        {via2 1.62 2.90 1.82 3.10}  {via2 1.62 3.34 1.82 3.54}  {via2 0.18 5.20 0.38 5.40}
        {via2 2.65 8.64 2.85 8.84}  {via2 0.35 0.555 0.55 0.755}  {via2 3.45 0.555 3.65 0.755}
        {via2 0.66 9.30 0.86 9.50}  {via2 3.14 9.30 3.34 9.50}  {via3 0.35 0.555 0.55 0.755}
        {via3 3.45 0.555 3.65 0.755}  {via3 0.66 9.30 0.86 9.50}  {via3 3.14 9.30 3.34 9.50}
        {via1 0.40 2.05 0.60 2.25}  {via1 3.40 2.05 3.60 2.25}  {via2 0.40 2.05 0.60 2.25}
        {via2 3.40 2.05 3.60 2.25}
    }
}

proc sram_core {} {
    global cell_w cell_h strap_h precharge_h rows columns block
    load sram_core
    set width [expr {$columns * $cell_w}]

    # blocks of rows between tie straps
    set y $precharge_h
    set straps {}
    set blocks {}
    for {set b 0} {$b < $rows / $block} {incr b} {
        lappend straps $y
        lappend blocks [expr {$y + $strap_h}]
        set y [expr {$y + $strap_h + $block * $cell_h}]
    }
    lappend straps $y
    set top [expr {$y + $strap_h}]
    set row_y {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_y [expr {[lindex $blocks [expr {$r / $block}]] + ($r % $block) * $cell_h}]
    }

    # Every other row is mirrored so that neighbouring rows share contacts. The second block starts
    # mirrored, so that the straps face as many BL as BLB diffusions.
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $cell_w}]
        place precharge $x 0
        foreach ys $straps {
            place strap $x $ys
        }
        for {set r 0} {$r < $rows} {incr r} {
            set yr [lindex $row_y $r]
            if {($r + $r / $block) % 2} {
                place bitcell $x [expr {$yr + $cell_h}] v
            } else {
                place bitcell $x $yr
            }
        }
    }

    # VSS spines on Metal2 where a neighbouring column would have its bit line, so that the end
    # columns see the same load as the others
    foreach side {-1 1} {
        set xv [expr {$side < 0 ? -0.76 : $width + 0.76}]
        lassign [lsort -real [list [expr {$xv + 0.15 * $side}] [expr {$side < 0 ? 0 : $width}]]] x1 x2
        rect m2 [expr {$xv - 0.1}] 1.1 [expr {$xv + 0.1}] $top

        # Metal3 lines on the row boundaries, half lines beside the straps
        foreach yb $blocks {
            for {set k 0} {$k <= $block} {incr k} {
                set yk [expr {$yb + $k * $cell_h}]
                set y1 [expr {$k == 0 ? $yk : $yk - 0.35}]
                set y2 [expr {$k == $block ? $yk : $yk + 0.35}]
                rect m3 $x1 $y1 $x2 $y2
                via via2 $xv [expr {($y1 + $y2) / 2}]
            }
        }

        # Metal1 ties of the straps and the precharge rails
        set ties [list 2.45 2.69 9.36 9.66]
        foreach ys $straps {
            lappend ties [expr {$ys + 0.24}] [expr {$ys + 0.54}]
        }
        foreach {y1 y2} $ties {
            rect m1 $x1 $y1 $x2 $y2
            via via1 $xv [expr {($y1 + $y2) / 2}]
        }

        # the missing neighbour's bit line over the precharge row, on VSS
        set xm [expr {$side < 0 ? -0.45 : $width + 0.45}]
        lassign [lsort -real [list [expr {$xm - 0.15 * $side}] [expr {$xm + 0.55 * $side}]]] r1 r2
        rect m4 [expr {$xm - 0.1}] 0 [expr {$xm + 0.1}] 9.505
        label VSS c m4
        rect m1 $r1 0.55 $r2 0.76
        rect m2 [expr {$xm - 0.15}] 0.415 [expr {$xm + 0.15}] 0.895
        rect m3 [expr {$xm - 0.19}] 0.465 [expr {$xm + 0.19}] 0.845
        foreach type {via1 via2 via3} {
            via $type $xm 0.655
        }
        rect m4 [expr {min($xm - 0.1, $xv - 0.145)}] 9.295 [expr {max($xm + 0.1, $xv + 0.145)}] 9.505
        rect m3 [expr {$xv - 0.19}] 9.21 [expr {$xv + 0.19}] 9.59
        via via2 $xv 9.40
        via via3 $xv 9.40
    }

    # column 0's left and column 15's right neighbour select tied to VSS
    rect m3 -0.91 2.90 0.425 3.10
    via via2 -0.76 3.00
    rect m3 [expr {$width - 0.425}] 3.34 [expr {$width + 0.91}] 3.54
    via via2 [expr {$width + 0.76}] 3.44

    # VDDPRE rails and bus joined at the left end, and the precharge N-well closed at both ends
    rect m1 -1.5 2.03 0 2.27
    rect m3 -1.5 1.10 0 2.60
    via via2 -1.3 2.15
    rect m1 -1.5 6.67 0 6.97
    rect m2 -1.5 2.03 -1.1 6.97
    via via1 -1.3 2.15
    via via1 -1.3 6.82
    rect nwell -0.5 5.43 0 7.91
    rect nwell $width 5.43 [expr {$width + 0.5}] 7.91

    # ports in the order of the schematic, those on the bottom edge where the edge table puts them
    foreach name {BL BLB} {
        for {set c 0} {$c < $columns} {incr c} {
            edge_port core_bottom $name$c 0.2
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set yr [lindex $row_y $r]
        rect m3 -1.1 [expr {$yr + 0.775}] 0 [expr {$yr + 1.025}]
        pin WL$r m3 -1.1 [expr {$yr + 0.775}] -0.9 [expr {$yr + 1.025}]
    }
    foreach name {CS CSB} {
        for {set c 0} {$c < $columns} {incr c} {
            edge_port core_bottom $name$c 0.2
        }
    }
    foreach {name y1 y2} {PR 3.80 4.00 PRB 5.20 5.40 LPR 8.64 8.84} {
        rect m3 -1.1 $y1 0 $y2
        pin $name m3 -1.1 $y1 -0.9 $y2
    }
    pin VDDPRE m2 -1.5 2.03 -1.1 2.23
    set yv [lindex $straps 0]
    rect m3 -1.1 [expr {$yv + 0.24}] 0 [expr {$yv + 0.54}]
    pin VDD m3 -1.1 [expr {$yv + 0.24}] -0.9 [expr {$yv + 0.54}]
    pin VSS m2 -0.86 1.1 -0.66 1.3
}

bitcell
strap
precharge
sram_core

file mkdir build/layout
cd build/layout
foreach cell {bitcell strap precharge sram_core} {
    load $cell
    save $cell
}
gds write sram_core.gds
quit -noprompt
