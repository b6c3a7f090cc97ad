# sizes in nm, which keep mirrored coordinates exact; rect takes um

source [file join [file dirname [info script]] shapes.tcl]

# the matched devices are mirrored about the middle of DL and DLB, which come straight down to them
set gap 400
set tie_gap 600
set track_pitch 410
set left_edge [expr {round([edge_at sense_write_left] * 1000)}]
set bottom [expr {round([edge_at sense_write_bottom] * 1000)}]
set top [expr {round([edge_at col_periphery_bottom] * 1000)}]
set inside [expr {$left_edge + 300}]
set data_x {}
foreach net {DL DLB} {
    lappend data_x [expr {round([lindex [edge_pin col_periphery_bottom $net] 1] * 1000)}]
}
set axis [expr {([lindex $data_x 0] + [lindex $data_x 1]) / 2}]

set partners {DL DLB latch latch_b read_zero read_one reset_b set_b reset_stack set_stack
    stack_zero stack_one drb DR}

proc um {value} {
    return [expr {$value / 1000.0}]
}

proc box_nm {layer x1 y1 x2 y2} {
    rect $layer [um $x1] [um $y1] [um $x2] [um $y2]
}

# a square of half size h at x y
proc square {layer x y h} {
    box_nm $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc partner {net} {
    global partners
    foreach {one other} $partners {
        if {$net eq $one} {
            return $other
        }
        if {$net eq $other} {
            return $one
        }
    }
    return $net
}

# a half row turned about the axis, each net exchanged for its partner
proc mirrored {items} {
    set turned {}
    foreach item [lreverse $items] {
        if {[lindex $item 0] eq "gap"} {
            lappend turned $item
        } else {
            lappend turned [lreplace $item 1 1 [partner [lindex $item 1]]]
        }
    }
    return $turned
}

proc symmetric {half centre} {
    return [concat $half [list $centre] [mirrored $half]]
}

# Row items: {n NET} a contacted node, {s NET} a node left uncontacted inside a stack, {g NET W L} a
# gate, {d NET W L} a dummy whose gate and both sides are on NET, {t NET W} a well or substrate tie on
# its own diffusion, {gap} or {gap LENGTH} the end of a diffusion. A node as tall as its taller gate
# keeps 0.14 um from the shorter one, so that the shorter gate's poly end stays 0.07 um clear of the
# wider diffusion.
proc gate_width {items index} {
    set item [lindex $items $index]
    if {$index < 0 || [lindex $item 0] ni {g d}} {
        return {}
    }
    return [lindex $item 2]
}

proc lay {items x} {
    global gap tie_gap
    set placed {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        set item [lindex $items $i]
        lassign $item kind net w l
        switch $kind {
            gap {
                set x [expr {$x + ($net eq {} ? $gap : $net)}]
            }
            t {
                if {$i > 0} {
                    set x [expr {$x + $tie_gap}]
                }
                lappend placed [list $kind $net $x [expr {$x + 500}] $w [expr {$x + 250}] 0 0]
                set x [expr {$x + 500}]
                if {$i < [llength $items] - 1} {
                    set x [expr {$x + $tie_gap}]
                }
            }
            g - d {
                lappend placed [list $kind $net $x [expr {$x + $l}] $w]
                set x [expr {$x + $l}]
            }
            n - s {
                set widths {}
                foreach side {-1 1} {
                    lappend widths [gate_width $items [expr {$i + $side}]]
                }
                set h [tcl::mathfunc::max {*}[lsearch -all -inline -not $widths {}]]
                set margins {}
                foreach w $widths {
                    if {$w eq {}} {
                        lappend margins 70
                    } elseif {$w < $h} {
                        lappend margins 140
                    } else {
                        lappend margins 110
                    }
                }
                lassign $margins left right
                set x2 [expr {$x + $left + 160 + $right}]
                lappend placed [list $kind $net $x $x2 $h [expr {$x + $left + 80}] \
                    [expr {$left == 140 ? 70 : 0}] [expr {$right == 140 ? 70 : 0}]]
                set x $x2
            }
        }
    }
    return $placed
}

proc row_length {items} {
    set placed [lay $items 0]
    return [lindex $placed end 3]
}

# Rows from the top down: type, the side the gates face, the part mirrored about the axis and the part
# that follows it on the right, or for a row with no mirrored part its start from the axis. Each row
# faces its neighbour with the terminals they share, in the order of the read path.
set rows {
    {n down {{n DL} {g WDE 2000 130} {s stack_zero} {g drb 2000 130}} {n VSS}
        {{gap} {n drb} {g DR 400 130} {n VSS} {t VSS 600}}}
    {p up {{t VDD 1000} {n VDD} {d VDD 1000 130} {n VDD} {g PRB 1000 130} {n DL}} {g PRB 500 130}
        {{gap} {n VDD} {g DR 600 130} {n drb}}}
    {p down {{n VDD} {d VDD 800 260} {n VDD} {g latch_b 800 260} {n latch} {g SAE 600 130} {n DL}}
        {gap 270} {}}
    {n up {{n VSS} {d VSS 1500 130} {n VSS} {g SAE 1500 130} {n tail} {g latch_b 1000 260} {n latch}
        {g latch_b 1000 260}} {n tail} {}}
    {n down {{n read_zero} {g latch 1200 130} {n VSS} {g SAE 1000 130} {s reset_stack}
        {g read_zero 1000 130} {n reset_b}} {t VSS 600} {}}
    {p up {{n read_zero} {g latch 800 130} {n VDD} {g SAE 400 130} {n reset_b} {g read_zero 400 130}}
        {n VDD} {}}
    {p down -1400 {{n Q} {g hold_b 2000 130} {n VDD} {g reset_b 1200 130} {n hold_b} {g hold 400 130}
        {n VDD} {g hold_b 400 130} {n hold} {g set_b 1200 130} {n VDD} {t VDD 600}}}
    {n up -1900 {{n Q} {g hold_b 1000 130} {n VSS} {g hold 2000 130} {s hold_b_stack}
        {g reset_b 2000 130} {n hold_b} {gap} {n hold} {g set_b 800 130} {s hold_stack}
        {g hold_b 800 130} {n VSS} {t VSS 800}}}
}

set placed_rows {}
set row_types {}
set row_gates {}
set half_heights {}
set dummied {}
foreach row $rows {
    if {[llength $row] == 4} {
        lassign $row type gates start items
        set placed [lay $items [expr {$axis + $start}]]
    } else {
        lassign $row type gates half centre rest
        set matched [symmetric $half $centre]
        set placed [lay [concat $matched $rest] [expr {$axis - [row_length $matched] / 2}]]
    }
    if {[lindex $placed 0 2] < $inside + 350} {
        error "row [llength $placed_rows] starts left of [um [expr {$inside + 350}]]"
    }
    set h 0
    set has_dummy 0
    foreach element $placed {
        set h [expr {max($h, [lindex $element 4] / 2)}]
        if {[lindex $element 0] eq "d"} {
            set has_dummy 1
        }
    }
    lappend placed_rows $placed
    lappend row_types $type
    lappend row_gates $gates
    lappend half_heights $h
    lappend dummied $has_dummy
}
set row_count [llength $placed_rows]

# Terminals: a row's gates reach the channel on their side and its nodes and ties the channel on the
# other. Channel c lies above row c. A row's terminals take the lower zone of the channel above it or
# the upper zone of the channel below it.
proc channel_of {r side} {
    return [expr {$side eq "up" ? $r : $r + 1}]
}

proc zone_of {r c} {
    return [expr {$c == $r ? "lower" : "upper"}]
}

set stubs {}
for {set r 0} {$r < $row_count} {incr r} {
    set gates [lindex $row_gates $r]
    set nodes [expr {$gates eq "up" ? "down" : "up"}]
    foreach element [lindex $placed_rows $r] {
        lassign $element kind net x1 x2 w centre
        if {$kind in {n t}} {
            set c [channel_of $r $nodes]
            lappend stubs [list $c [zone_of $r $c] $net $centre]
        } elseif {$kind eq "g"} {
            set c [channel_of $r $gates]
            lappend stubs [list $c [zone_of $r $c] $net [expr {($x1 + $x2) / 2}]]
        }
    }
}

# A terminal facing one of its own net straight across a channel joins it on Metal1, unless another
# net's terminal is too close to the straight wire.
set straights {}
foreach stub $stubs {
    lassign $stub c zone net x
    if {$zone ne "lower"} {
        continue
    }
    if {[lsearch -exact $stubs [list $c upper $net $x]] < 0} {
        continue
    }
    set clear 1
    foreach other $stubs {
        lassign $other other_c other_zone other_net other_x
        if {$other_c == $c && $other_net ne $net && abs($other_x - $x) < 420} {
            set clear 0
        }
    }
    if {$clear} {
        lappend straights [list $c $net $x]
    }
}
set routed {}
foreach stub $stubs {
    lassign $stub c zone net x
    if {$zone eq "lower" && [list $c $net $x] in $straights} {
        continue
    }
    lappend routed $stub
}

# the places each net is reached, by channel and zone
set groups [dict create]
foreach stub $routed {
    lassign $stub c zone net x
    set key [list $c $zone]
    set xs {}
    if {[dict exists $groups $net $key]} {
        set xs [dict get $groups $net $key]
    }
    dict set groups $net $key [concat $xs $x]
}

# Levels order channels and rows from the top, channel c at 2c and row r at 2r + 1. Each port's pin
# crosses the left edge over the row named here.
set pin_rows {DR 0 WDE 0 PRB 0 VSS 1 VDD 2 SAE 3}
set ports_left [dict keys $pin_rows]
set q_x [expr {round([lindex [edge_pin sense_write_bottom Q] 1] * 1000)}]
set bottom_level [expr {2 * $row_count + 1}]

proc net_levels {net} {
    global groups pin_rows bottom_level
    set levels {}
    if {[dict exists $groups $net]} {
        foreach key [dict keys [dict get $groups $net]] {
            lappend levels [expr {2 * [lindex $key 0]}]
        }
    }
    if {[dict exists $pin_rows $net]} {
        lappend levels [expr {2 * [dict get $pin_rows $net] + 1}]
    }
    if {$net eq "Q"} {
        lappend levels $bottom_level
    }
    return [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
}

# DL and DLB come down on Metal4, which steps aside in each channel where they are reached to land on
# the terminal nearest it
set landing [dict create]
foreach net {DL DLB} x $data_x {
    dict for {key xs} [dict get $groups $net] {
        set nearest [lindex [lsort -integer -command [list apply {{x a b} {
            expr {abs($a - $x) - abs($b - $x)}
        }} $x] $xs] 0]
        dict set landing $net $key $nearest
    }
}
set occupied {}
dict for {net places} $landing {
    dict for {key x} $places {
        set level [expr {2 * [lindex $key 0]}]
        lappend occupied [list $x $level $level]
    }
}

proc column_free {x low high} {
    global occupied track_pitch inside
    if {$x < $inside + 100} {
        return 0
    }
    foreach taken $occupied {
        lassign $taken other other_low other_high
        if {$low <= $other_high && $other_low <= $high && abs($x - $other) < $track_pitch} {
            return 0
        }
    }
    return 1
}

proc middle {values} {
    set values [lsort -integer $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# Metal3 columns join a net's channels and its pin. SAE's runs on the axis and Q's to its pin. A net
# and its partner take mirrored columns, so that both see the same wire, and so do PRB and the
# supplies, which serve both sides alike. Other nets take the free place nearest the middle of their
# terminals.
set columns [dict create SAE $axis Q $q_x]
foreach net {SAE Q} {
    lappend occupied [list [dict get $columns $net] {*}[net_levels $net]]
}
set wanted {}
dict for {net places} $groups {
    if {$net in {DL DLB} || [dict exists $columns $net]} {
        continue
    }
    if {[dict size $places] > 1 || $net in $ports_left} {
        lappend wanted $net
    }
}
set ordered {}
foreach net [concat {latch latch_b set_b reset_b hold hold_b read_zero read_one} $wanted] {
    if {$net in $wanted && $net ni $ordered} {
        lappend ordered $net
    }
}
set wanted $ordered
foreach net $wanted {
    if {[dict exists $columns $net]} {
        continue
    }
    set xs [concat {*}[dict values [dict get $groups $net]]]
    set x [middle $xs]
    set other [partner $net]
    set paired [expr {$other eq $net ? $net in {PRB VDD VSS} : $other in $wanted}]
    lassign [net_levels $net] low high
    if {$paired} {
        lassign [net_levels $other] other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
    }
    for {set k 0} {1} {incr k} {
        if {$k > 400} {
            error "no free column for $net"
        }
        set here [expr {$x + (($k + 1) / 2) * 50 * ($k % 2 ? 1 : -1)}]
        if {![column_free $here $low $high]} {
            continue
        }
        if {!$paired} {
            dict set columns $net $here
            lappend occupied [list $here $low $high]
            break
        }
        set there [expr {2 * $axis - $here}]
        if {abs($here - $there) >= $track_pitch && [column_free $there $low $high]} {
            if {$other eq $net} {
                dict set columns $net [list $here $there]
            } else {
                dict set columns $net $here
                dict set columns $other $there
            }
            lappend occupied [list $here $low $high] [list $there $low $high]
            break
        }
    }
}

# Metal2 spans in each channel zone, at least 0.75 um long for Metal2's least area
set zones [dict create]
dict for {net places} $groups {
    dict for {key xs} $places {
        set reach $xs
        if {[dict exists $columns $net]} {
            lappend reach {*}[dict get $columns $net]
        } elseif {$net in {DL DLB}} {
            lappend reach [dict get $landing $net $key]
        }
        if {[llength [lsort -unique $reach]] < 2 && ![dict exists $columns $net] && $net ni {DL DLB}} {
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$reach] - 150}]
        set high [expr {[tcl::mathfunc::max {*}$reach] + 150}]
        set short [expr {750 - ($high - $low)}]
        if {$short > 0} {
            set low [expr {$low - ($short + 9) / 10 * 5}]
            set high [expr {$high + ($short + 9) / 10 * 5}]
        }
        dict lappend zones $key [list $net $low $high]
    }
}

proc overlaps {placed low high} {
    foreach taken $placed {
        lassign $taken net other_low other_high
        if {$low < $other_high + 210 && $other_low < $high + 210} {
            return 1
        }
    }
    return 0
}

# Tracks counted from the row whose terminals they take, filled from the row. A net and its partner
# whose spans are mirror images share a track. Crossing partners take the tracks furthest from the row,
# with an empty track on either side and SAE's span between them where it is centred on the axis.
# Their order alternates from one zone to the next, so that each sees the same neighbours and neither
# is the nearer to its row everywhere.
proc place_unit {tracksName members t} {
    upvar $tracksName tracks
    while {[llength $tracks] <= $t} {
        lappend tracks {}
    }
    foreach interval $members {
        if {[overlaps [lindex $tracks $t] {*}[lrange $interval 1 2]]} {
            return 0
        }
    }
    foreach interval $members {
        lset tracks $t [concat [lindex $tracks $t] [list $interval]]
    }
    return 1
}

set track_of [dict create]
set track_count [dict create]
set crossing_turn 0
foreach key [lsort -dictionary [dict keys $zones]] {
    set intervals [dict get $zones $key]
    set units {}
    set crossings {}
    set done {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net low high
        if {$net in $done} {
            continue
        }
        lappend done $net
        set other [partner $net]
        set index [lsearch -index 0 $intervals $other]
        if {$other ne $net && $index >= 0} {
            lappend done $other
            set mate [lindex $intervals $index]
            if {[overlaps [list $interval] {*}[lrange $mate 1 2]]} {
                set pair [lsort -index 0 [list $interval $mate]]
                if {$crossing_turn % 2} {
                    set pair [lreverse $pair]
                }
                incr crossing_turn
                lappend crossings $pair
            } else {
                lappend units [list $interval $mate]
            }
            continue
        }
        lappend units [list $interval]
    }
    set centred {}
    if {[llength $crossings] > 0} {
        set kept {}
        foreach unit $units {
            lassign [lindex $unit 0] net low high
            if {$net eq "SAE" && abs($low + $high - 2 * $axis) <= 20} {
                lappend centred $unit
            } else {
                lappend kept $unit
            }
        }
        set units $kept
    }
    set tracks {}
    foreach unit $units {
        for {set t 0} {![place_unit tracks $unit $t]} {incr t} {}
    }
    set used 0
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        if {[llength [lindex $tracks $t]] > 0} {
            set used [expr {$t + 1}]
        }
    }
    set tracks [lrange $tracks 0 [expr {$used - 1}]]
    foreach pair $crossings {
        set t [expr {[llength $tracks] + ([llength $tracks] > 0)}]
        foreach unit [list [list [lindex $pair 0]] {*}$centred [list [lindex $pair 1]]] {
            place_unit tracks $unit $t
            incr t
        }
        set centred {}
        lappend tracks {}
    }
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        foreach interval [lindex $tracks $t] {
            dict set track_of [concat $key [lindex $interval 0]] $t
        }
    }
    dict set track_count $key [llength $tracks]
}

proc tracks {c zone} {
    global track_count
    set key [list $c $zone]
    return [expr {[dict exists $track_count $key] ? [dict get $track_count $key] : 0}]
}

# heights from the top down, a channel's upper tracks below the row above it and its lower tracks
# above the row below it
set channel_top {}
set channel_bottom {}
set row_y {}
set y [expr {$top - 200}]
for {set c 0} {$c <= $row_count} {incr c} {
    set upper [tracks $c upper]
    set lower [tracks $c lower]
    set height 0
    if {$upper > 0 && $lower > 0} {
        set height [expr {400 + ($upper + $lower - 2) * $track_pitch + 550}]
    } elseif {$upper + $lower > 0} {
        set height [expr {400 + ($upper + $lower - 1) * $track_pitch}]
    }
    lappend channel_top $y
    set y [expr {$y - max($height, 500)}]
    lappend channel_bottom $y
    if {$c == $row_count} {
        break
    }
    set h [lindex $half_heights $c]
    set gate_margin [expr {$h + 450}]
    set node_margin [expr {$h + ([lindex $dummied $c] ? 450 : 200)}]
    set up_is_gate [expr {[lindex $row_gates $c] eq "up"}]
    set y [expr {$y - ($up_is_gate ? $gate_margin : $node_margin)}]
    lappend row_y $y
    set y [expr {$y - ($up_is_gate ? $node_margin : $gate_margin)}]
}
# bands for the left pins and the bottom edge, for the edge table
for {set r 0} {$r < $row_count} {incr r} {
    puts "row $r: pins between [um [expr {[lindex $channel_top [expr {$r + 1}]] + 210}]] and\
        [um [expr {[lindex $channel_bottom $r] - 210}]]"
}
puts "bottom edge at [um [expr {[lindex $channel_bottom end] - 300}]] or below"

if {[lindex $channel_bottom end] - 300 < $bottom} {
    error "sense_write needs its bottom edge at [um [expr {[lindex $channel_bottom end] - 300}]] or below"
}

proc track_y {c zone net} {
    global track_of channel_top channel_bottom track_pitch
    set t [dict get $track_of [list $c $zone $net]]
    if {$zone eq "upper"} {
        return [expr {[lindex $channel_top $c] - 200 - $t * $track_pitch}]
    }
    return [expr {[lindex $channel_bottom $c] + 200 + $t * $track_pitch}]
}

proc channel_middle {c} {
    global channel_top channel_bottom
    return [expr {([lindex $channel_top $c] + [lindex $channel_bottom $c]) / 2}]
}

# Metal1 from a terminal to its track, or across the channel to the terminal it faces
proc wire {c zone net x from} {
    global straights track_of
    set ends [list $from]
    if {[list $c $net $x] in $straights} {
        set middle [channel_middle $c]
        lappend ends [expr {$middle + ($zone eq "upper" ? -105 : 105)}]
    }
    if {[dict exists $track_of [list $c $zone $net]]} {
        set to [track_y $c $zone $net]
        lappend ends [expr {$to > $from ? $to + 150 : $to - 150}]
        square via1 $x $to 100
    } elseif {[llength $ends] == 1} {
        error "$net at [um $x] reaches no track in channel $c"
    }
    box_nm m1 [expr {$x - 105}] [tcl::mathfunc::min {*}$ends] [expr {$x + 105}] [tcl::mathfunc::max {*}$ends]
}

# A row: diffusion, gates with their poly pads on the gate side (dummies' on the node side, joined
# there to both nodes), node and tie contacts, and the Metal1 of every terminal.
proc draw_row {r} {
    global placed_rows row_types row_gates row_y half_heights
    set row [lindex $placed_rows $r]
    set y [lindex $row_y $r]
    set half [lindex $half_heights $r]
    set type [lindex $row_types $r]
    lassign [expr {$type eq "p" ? {pdiff pdc nsd nsc} : {ndiff ndc psd psc}}] diffusion contact tie tie_contact
    set gate_side [expr {[lindex $row_gates $r] eq "up" ? 1 : -1}]
    set node_side [expr {-$gate_side}]
    set gate_channel [channel_of $r [lindex $row_gates $r]]
    set node_channel [expr {$gate_channel == $r ? $r + 1 : $r}]
    for {set i 0} {$i < [llength $row]} {incr i} {
        lassign [lindex $row $i] kind net x1 x2 w centre narrow_left narrow_right
        set w2 [expr {$w / 2}]
        if {$kind in {g d}} {
            set x [expr {($x1 + $x2) / 2}]
            set side [expr {$kind eq "d" ? $node_side : $gate_side}]
            set pad [expr {$y + $side * ($half + 300)}]
            box_nm $diffusion [expr {$x1 - 70}] [expr {$y - $w2}] [expr {$x2 + 70}] [expr {$y + $w2}]
            box_nm poly $x1 [expr {min($pad, $y - $side * ($w2 + 180))}] $x2 \
                [expr {max($pad, $y - $side * ($w2 + 180))}]
            square poly $x $pad 150
            square pc $x $pad 80
            if {$kind eq "d"} {
                set left [lindex $row [expr {$i - 1}] 5]
                set right [lindex $row [expr {$i + 1}] 5]
                box_nm m1 [expr {$left - 105}] [expr {$pad - 130}] [expr {$right + 105}] [expr {$pad + 130}]
            } else {
                wire $gate_channel [zone_of $r $gate_channel] $net $x [expr {$pad - $side * 130}]
            }
            continue
        }
        set layer $diffusion
        set via $contact
        if {$kind eq "t"} {
            set layer $tie
            set via $tie_contact
        }
        box_nm $layer [expr {$x1 + $narrow_left}] [expr {$y - $w2}] [expr {$x2 - $narrow_right}] [expr {$y + $w2}]
        if {$kind in {n t}} {
            set count [expr {max(1, ($w + 40) / 340)}]
            for {set k 0} {$k < $count} {incr k} {
                square $via $centre [expr {$y + ($k * 2 - $count + 1) * 170}] 80
            }
            wire $node_channel [zone_of $r $node_channel] $net $centre \
                [expr {$y - $node_side * (($count - 1) * 170 + 130)}]
        }
    }
}

proc pin_y {net} {
    global placed_rows pin_rows channel_top channel_bottom
    set y [expr {round([lindex [edge_pin sense_write_left $net] 1] * 1000)}]
    set r [dict get $pin_rows $net]
    set high [expr {[lindex $channel_bottom $r] - 210}]
    set low [expr {[lindex $channel_top [expr {$r + 1}]] + 210}]
    if {$y < $low || $y > $high} {
        error "the pin of $net belongs over row $r, between [um $low] and [um $high]"
    }
    return $y
}

proc sense_write {} {
    global placed_rows row_types row_y half_heights row_count zones columns data_x top bottom
    global ports_left left_edge landing
    load sense_write

    for {set r 0} {$r < $row_count} {incr r} {
        draw_row $r
    }

    # one N-well over each run of PMOS rows
    set r 0
    while {$r < $row_count} {
        if {[lindex $row_types $r] ne "p"} {
            incr r
            continue
        }
        set first $r
        set x1 {}
        set x2 {}
        while {$r < $row_count && [lindex $row_types $r] eq "p"} {
            lappend x1 [lindex $placed_rows $r 0 2]
            lappend x2 [lindex $placed_rows $r end 3]
            incr r
        }
        set last [expr {$r - 1}]
        box_nm nwell [expr {[tcl::mathfunc::min {*}$x1] - 350}] \
            [expr {[lindex $row_y $last] - [lindex $half_heights $last] - 350}] \
            [expr {[tcl::mathfunc::max {*}$x2] + 350}] \
            [expr {[lindex $row_y $first] + [lindex $half_heights $first] + 350}]
    }

    # Metal2 tracks, each joined to its column, DL and DLB stepping down from Metal4 to theirs
    set ends [dict create]
    dict for {key intervals} $zones {
        foreach interval $intervals {
            lassign $interval net low high
            set y [track_y {*}$key $net]
            box_nm m2 $low [expr {$y - 100}] $high [expr {$y + 100}]
            if {[dict exists $columns $net]} {
                foreach x [dict get $columns $net] {
                    square via2 $x $y 100
                }
                dict lappend ends $net $y
            }
            if {$net in {DL DLB}} {
                set x [dict get $landing $net $key]
                set x0 [lindex $data_x [lsearch {DL DLB} $net]]
                lassign [edge_pin col_periphery_bottom $net] layer centre width
                set half [expr {round($width * 500)}]
                square via2 $x $y 100
                box_nm m3 [expr {$x - 150}] [expr {$y - 250}] [expr {$x + 150}] [expr {$y + 250}]
                square via3 $x $y 100
                box_nm m4 [expr {min($x, $x0) - $half}] [expr {$y - $half}] [expr {max($x, $x0) + $half}] \
                    [expr {$y + $half}]
                dict lappend ends $net $y
            }
        }
    }

    # DL and DLB on Metal4 from the top edge to their lowest landing
    foreach net {DL DLB} x $data_x {
        lassign [edge_pin col_periphery_bottom $net] layer centre width
        set half [expr {round($width * 500)}]
        set low [expr {[tcl::mathfunc::min {*}[dict get $ends $net]] - $half}]
        box_nm m4 [expr {$x - $half}] $low [expr {$x + $half}] $top
    }

    # columns on Metal3, from the lowest to the highest place each net is reached
    foreach net $ports_left {
        dict lappend ends $net [pin_y $net]
    }
    dict lappend ends Q [expr {$bottom + 150}]
    dict for {net places} $columns {
        set ys [dict get $ends $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 150}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 150}]
        if {$net eq "Q"} {
            set low $bottom
        }
        foreach x $places {
            box_nm m3 [expr {$x - 100}] $low [expr {$x + 100}] $high
        }
    }

    # ports in the order of the schematic
    foreach net {DL DLB} {
        edge_port col_periphery_bottom $net -0.3
    }
    foreach net {PRB SAE DR WDE} {
        left_port $net
    }
    edge_port sense_write_bottom Q 0.3
    foreach net {VDD VSS} {
        left_port $net
    }
}

# a port on the left edge and its Metal2 line to the net's nearest column
proc left_port {net} {
    global columns left_edge
    lassign [edge_pin sense_write_left $net] layer centre width
    set y [pin_y $net]
    set half [expr {round($width * 500)}]
    set x [tcl::mathfunc::min {*}[dict get $columns $net]]
    box_nm $layer $left_edge [expr {$y - $half}] [expr {$x + 150}] [expr {$y + $half}]
    square via2 $x $y 100
    edge_port sense_write_left $net 0.3
}

sense_write

file mkdir build/layout
cd build/layout
save sense_write
gds write sense_write.gds
quit -noprompt
