# ------------------------------------------------------------------------------
# pocna_caparray.tcl: common-centroid MIM array of C1 to C4
# ------------------------------------------------------------------------------

# ==============================================================================
# Floor plan
# ==============================================================================
# Rows 0 to 8 run from the top and columns 0 to 9 from the left. Each entry
# names the capacitor and its side (2N is a C2 unit of side N), D an inner
# dummy. Columns -1 and 10 and rows -1 and 9 are the dummy ring. The X plates
# fill rows 0 to 4 and the T plates rows 5 to 8, with a wider channel below
# row 4 for the T buses.
#
# Every capacitor has as many P as N units in each row, and both sides add up
# to the same x, so the two sides share one centroid. C1 has an odd count on
# an even number of columns, which a full X band cannot split that way: the C2
# units of columns 2 and 3 sit below the channel instead, and two dummies fill
# their places in row 4.
#
# Units from column 2 on are drawn mirrored. Both edge columns then face the
# ring, and the units of the two sides meet nearly the same mix of
# neighbours, which keeps their parasitics alike. Every capacitor has as many
# mirrored units on each side, so the plate centroids match too.

set floor_plan {
    {1P 1N 1P 1N 1N 1N 1P 1P 1P 1N}
    {1P 1N 1P 1N 1N 1N 1P 1P 1P 1N}
    {1P 1N 1P 1N 1N 1N 1P 1P 1P 1N}
    {1P 1N 1P 1N 1N 1N 1P 1P 1P 1N}
    {1P 1N 1P 1N D  2N 2P 1P D  1N}
    {4P 4N 2P 2N 4N 4N 4P 4P 4P 4N}
    {4P 4N 4P 4N 4N 4N 4P 4P 4P 4N}
    {4P 4N 3P 3N 4N 3N 3P 4P 4P 4N}
    {4P 4N 4P D  4N 4N 4P 4P D  4N}
}

set pitch_x        10.4
set pitch_y        8.8
set pitch_channel  11.9
set mirror_from    2
set unit           pocna_caparray_unit

# unit outline, in the unit's own frame
set strip_y        3.6
set bottom_x       4.39
set bottom_y       3.66
set plate_x        -0.73

snap internal
file mkdir build/layout
cd build/layout

# ==============================================================================
# Geometry helpers
# ==============================================================================
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc column_x {column} {
    return [expr {($column - 4.5) * $::pitch_x}]
}

proc row_y {row} {
    if {$row <= 4} {
        return [expr {-$row * $::pitch_y}]
    }
    return [expr {-4 * $::pitch_y - $::pitch_channel - ($row - 5) * $::pitch_y}]
}

proc mirrored {column} {
    return [expr {$column >= $::mirror_from}]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values [grid $left] [grid $bottom] [grid $right] [grid $top]
    paint $layer
}

# rectangle given in the frame of the unit at (column, row)
proc local_rect {layer column row x1 y1 x2 y2} {
    set x0 [column_x $column]
    set y0 [row_y $row]
    set sign [expr {[mirrored $column] ? -1 : 1}]
    rect $layer [expr {$x0 + $sign * $x1}] [expr {$y0 + $y1}] \
        [expr {$x0 + $sign * $x2}] [expr {$y0 + $y2}]
}

# square via of the given magic size centred at (x, y)
proc via {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc local_x {column x} {
    set sign [expr {[mirrored $column] ? -1 : 1}]
    return [expr {[column_x $column] + $sign * $x}]
}

# ==============================================================================
# Unit assignment
# ==============================================================================
proc entry {column row} {
    if {$column < 0 || $column > 9 || $row < 0 || $row > 8} {
        return D
    }
    return [lindex $::floor_plan $row $column]
}

proc kind {column row} {
    set entry [entry $column $row]
    return [expr {$entry eq "D" ? "D" : "C[string index $entry 0]"}]
}

proc side_of {column row} {
    set entry [entry $column $row]
    return [expr {$entry eq "D" ? "" : [string index $entry 1]}]
}

proc top_net {column row} {
    set side [side_of $column $row]
    switch [kind $column $row] {
        C1 - C2 { return X$side }
        C3 - C4 { return T$side }
        default { return VCM }
    }
}

proc bottom_net {column row} {
    set side [side_of $column $row]
    set other [expr {$side eq "P" ? "N" : "P"}]
    switch [kind $column $row] {
        C1      { return IN$side }
        C2      { return T$side }
        C3      { return OUT$other }
        default { return VCM }
    }
}

# units of one kind, as a flat list of column and row
proc units_of {kinds} {
    set found {}
    for {set row 0} {$row <= 8} {incr row} {
        for {set column 0} {$column <= 9} {incr column} {
            if {[kind $column $row] in $kinds} {
                lappend found $column $row
            }
        }
    }
    return $found
}

# ==============================================================================
# Centroid check
# ==============================================================================
# Centroids are those of the plates, from the centre of the 10 by 9 grid. The
# script stops before writing the GDS if the two sides of a capacitor differ.
proc report_centroids {} {
    set centre_y [expr {([row_y 0] + [row_y 8]) / 2.0}]
    foreach capacitor {C1 C2 C3 C4} {
        set line [format "centroid %s" $capacitor]
        foreach side {P N} {
            set count 0
            set sum_x 0.0
            set sum_y 0.0
            foreach {column row} [units_of $capacitor] {
                if {[side_of $column $row] eq $side} {
                    incr count
                    set sum_x [expr {$sum_x + [local_x $column $::plate_x]}]
                    set sum_y [expr {$sum_y + [row_y $row] - $centre_y}]
                }
            }
            set x($side) [expr {round($sum_x / $count * 1e6) / 1e6}]
            set y($side) [expr {round($sum_y / $count * 1e6) / 1e6}]
            append line [format "  %s %2d units at (%7.3f, %7.3f) um" $side $count $x($side) $y($side)]
        }
        puts $line
        if {$x(P) != $x(N) || $y(P) != $y(N)} {
            error "$capacitor: P and N centroids differ"
        }
    }
}

report_centroids

# ==============================================================================
# Unit capacitor
# ==============================================================================
cellname create $unit
load $unit
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6.92 l 6.92}]
save $unit

cellname create pocna_caparray
load pocna_caparray

# ==============================================================================
# Placement
# ==============================================================================
for {set column -1} {$column <= 10} {incr column} {
    for {set row -1} {$row <= 9} {incr row} {
        set x [grid [column_x $column]]
        set y [grid [row_y $row]]
        box values $x $y $x $y
        if {[mirrored $column]} {
            getcell $unit h child 0 0 parent $x $y
        } else {
            getcell $unit child 0 0 parent $x $y
        }
    }
}

# ==============================================================================
# Bottom plates on metal3
# ==============================================================================
# Plates of one net are merged across the gaps. The X/T channel is never
# bridged, so the T buses can pass between the ring units there.
for {set column -1} {$column <= 10} {incr column} {
    for {set row -1} {$row <= 9} {incr row} {
        set net [bottom_net $column $row]
        set x0 [column_x $column]
        set y0 [row_y $row]
        if {$column < 10 && [bottom_net [expr {$column + 1}] $row] eq $net} {
            rect metal3 [expr {$x0 - $bottom_x}] [expr {$y0 - $bottom_y}] \
                [expr {[column_x [expr {$column + 1}]] + $bottom_x}] [expr {$y0 + $bottom_y}]
        }
        if {$row < 9 && $row != 4 && [bottom_net $column [expr {$row + 1}]] eq $net} {
            rect metal3 [expr {$x0 - $bottom_x}] [expr {[row_y [expr {$row + 1}]] - $bottom_y}] \
                [expr {$x0 + $bottom_x}] [expr {$y0 + $bottom_y}]
            if {$column < 10 && [bottom_net [expr {$column + 1}] $row] eq $net \
                    && [bottom_net [expr {$column + 1}] [expr {$row + 1}]] eq $net} {
                rect metal3 [expr {$x0 - $bottom_x}] [expr {[row_y [expr {$row + 1}]] - $bottom_y}] \
                    [expr {[column_x [expr {$column + 1}]] + $bottom_x}] [expr {$y0 + $bottom_y}]
            }
        }
    }
}

# ==============================================================================
# Top plates on metal4
# ==============================================================================
# The straps of columns 2 and 3 cross the channel, joining the C2 units below
# it to the X plates above.
for {set column -1} {$column <= 10} {incr column} {
    for {set row -1} {$row < 9} {incr row} {
        set net [top_net $column $row]
        set next [expr {$row + 1}]
        if {[top_net $column $next] ne $net} {
            continue
        }
        # Straps are kept narrow because metal4 over the merged bottom plate
        # adds to the unit capacitance.
        set below [expr {[row_y $next] - [row_y $row] + 3.0}]
        local_rect metal4 $column $row -1.23 -3.0 -0.23 $below
    }
}

# dummies: top plate tied to the bottom-plate strip
for {set column -1} {$column <= 10} {incr column} {
    for {set row -1} {$row <= 9} {incr row} {
        if {[kind $column $row] eq "D"} {
            local_rect metal4 $column $row 2.4 -0.5 3.95 0.5
        }
    }
}

# ==============================================================================
# X stubs and buses
# ==============================================================================
set ring_top   [expr {[row_y -1] + $strip_y}]
set cell_top   [expr {$ring_top + 5.0}]
set cell_left  [expr {[column_x -1] - 6.7}]
set cell_right [expr {-$cell_left}]

set columns(P) {}
set columns(N) {}
for {set column 0} {$column <= 9} {incr column} {
    lappend columns([side_of $column 0]) $column
}

# XN stubs step up to metal5 below the XP bus and cross it there
for {set column 0} {$column <= 9} {incr column} {
    local_rect metal4 $column 0 -4.48 2.0 -3.9 3.0
    set centre [local_x $column -5.08]
    if {[side_of $column 0] eq "P"} {
        local_rect metal4 $column 0 -5.68 2.0 -4.48 [expr {$ring_top + 2.58}]
    } else {
        local_rect metal4 $column 0 -5.68 2.0 -4.48 [expr {$ring_top + 1.48}]
        rect via4 [expr {$centre - 0.59}] [expr {$ring_top + 0.3}] \
            [expr {$centre + 0.59}] [expr {$ring_top + 1.48}]
        rect metal5 [expr {$centre - 0.8}] [expr {$ring_top + 0.18}] \
            [expr {$centre + 0.8}] [expr {$ring_top + 4.6}]
    }
}

# XP leaves from column 0 and XN from column 9, where the core meets them
set xp_stubs {}
foreach column $columns(P) {
    lappend xp_stubs [local_x $column -5.68] [local_x $column -4.48]
}
set xp_left  [tcl::mathfunc::min {*}$xp_stubs]
set xp_right [tcl::mathfunc::max {*}$xp_stubs]
rect metal4 $xp_left [expr {$ring_top + 1.78}] $xp_right [expr {$ring_top + 2.58}]
rect metal4 [local_x 0 -5.68] [expr {$ring_top + 1.78}] [local_x 0 -4.48] $cell_top

set xn_stubs {}
foreach column $columns(N) {
    lappend xn_stubs [local_x $column -5.08]
}
set xn_left  [expr {[tcl::mathfunc::min {*}$xn_stubs] - 0.8}]
set xn_right [expr {[tcl::mathfunc::max {*}$xn_stubs] + 0.8}]
rect metal5 $xn_left [expr {$ring_top + 3.0}] $xn_right [expr {$ring_top + 4.6}]
rect metal4 [local_x 9 -4.48] [expr {$ring_top + 1.0}] [local_x 9 -5.68] $cell_top

# ==============================================================================
# IN buses on metal2
# ==============================================================================
# Both buses run under the gap between rows 1 and 2, where metal3 of the
# plates lies above them.
set gap_y [expr {([row_y 1] + [row_y 2]) / 2.0}]
set in_y(P) [expr {$gap_y + 0.4}]
set in_y(N) [expr {$gap_y - 0.4}]

set in_taps(P) {}
set in_taps(N) {}
for {set column 0} {$column <= 9} {incr column} {
    set side [side_of $column 1]
    set x [local_x $column 3.2]
    via via2 0.28 $x $in_y($side)
    lappend in_taps($side) $x
}
set inp_y $in_y(P)
set inn_y $in_y(N)
rect metal2 $cell_left [expr {$inp_y - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$in_taps(P)] + 0.2}] [expr {$inp_y + 0.2}]
rect metal2 [expr {[tcl::mathfunc::min {*}$in_taps(N)] - 0.2}] [expr {$inn_y - 0.2}] \
    $cell_right [expr {$inn_y + 0.2}]

set pad_inner [expr {[column_x -1] - 5.7}]
rect metal3 $cell_left [expr {$inp_y - 0.5}] $pad_inner [expr {$inp_y + 0.5}]
via via2 0.28 [expr {$cell_left + 0.5}] $inp_y
rect metal3 $cell_right [expr {$inn_y - 0.5}] [expr {-$pad_inner}] [expr {$inn_y + 0.5}]
via via2 0.28 [expr {$cell_right - 0.5}] $inn_y

# ==============================================================================
# T channel
# ==============================================================================
# A VCM shield on metal3 keeps the T buses away from the IN plates of row 4.
# The two buses swap tracks twice, so that each runs beside the shield for
# 63.4 um and both see the same coupling to VCM.
set row_four    [row_y 4]
set row_five    [row_y 5]
set shield_y    [list [expr {$row_four - 5.3}] [expr {$row_four - 4.8}]]
set upper_y     [expr {$row_four - 5.95}]
set lower_y     [expr {$row_four - 6.85}]
set twists      {-33.6 29.8}
set bus_end     [expr {$cell_right - 1.0}]
set tp_y        $upper_y
set tn_y        $lower_y

set shield_x [expr {[column_x 10] + 1.5}]
rect metal3 -$shield_x [lindex $shield_y 0] $shield_x [lindex $shield_y 1]
foreach column {-1 10} {
    via via3 0.32 [local_x $column -0.73] [expr {$row_four - 5.05}]
}

# track of a T bus at x: TP starts on the upper track at the left edge
proc bus_y {side x} {
    set swaps 0
    foreach twist $::twists {
        if {$x > $twist} {
            incr swaps
        }
    }
    set upper [expr {($side eq "P") == ($swaps % 2 == 0)}]
    return [expr {$upper ? $::upper_y : $::lower_y}]
}

# One bus steps across on metal3 at the twist, the other passes under it on
# metal2.
proc twist {x} {
    set middle_y [expr {($::upper_y + $::lower_y) / 2.0}]
    rect metal3 [expr {$x - 0.25}] [expr {$::lower_y - 0.25}] [expr {$x + 0.25}] [expr {$::upper_y + 0.25}]
    via via2 0.28 [expr {$x - 1.2}] $::lower_y
    via via2 0.28 [expr {$x + 1.2}] $::upper_y
    rect metal2 [expr {$x - 1.4}] [expr {$::lower_y - 0.2}] [expr {$x - 1.0}] [expr {$middle_y + 0.15}]
    rect metal2 [expr {$x - 1.4}] [expr {$middle_y - 0.15}] [expr {$x + 1.4}] [expr {$middle_y + 0.15}]
    rect metal2 [expr {$x + 1.0}] [expr {$middle_y - 0.15}] [expr {$x + 1.4}] [expr {$::upper_y + 0.2}]
}

# bus segments between the twists; each bus stops short of the other's port
set edges [concat $cell_left $twists $cell_right]
for {set index 0} {$index < [llength $edges] - 1} {incr index} {
    set left  [lindex $edges $index]
    set right [lindex $edges [expr {$index + 1}]]
    set middle [expr {($left + $right) / 2.0}]
    foreach side {P N} {
        set y [bus_y $side $middle]
        set from [expr {$index == 0 ? $left : $left + ($y == $upper_y ? 0.95 : -0.25)}]
        set to   [expr {$index == [llength $twists] ? $right : $right + ($y == $upper_y ? 0.25 : -0.95)}]
        if {$side eq "P" && $index == [llength $twists]} {
            set to $bus_end
        }
        if {$side eq "N" && $index == 0} {
            set from -$bus_end
        }
        rect metal3 $from [expr {$y - 0.25}] $to [expr {$y + 0.25}]
    }
}
foreach x $twists {
    twist $x
}

# dummies of row 4 reach VCM through the shield
for {set column 0} {$column <= 9} {incr column} {
    if {[bottom_net $column 4] eq "VCM"} {
        local_rect metal3 $column 4 -$bottom_x -$bottom_y $bottom_x -4.9
    }
}

# one tap on the T bus per column, from the plates below the channel
for {set column 0} {$column <= 9} {incr column} {
    set side [side_of $column 5]
    set tap [expr {[kind $column 5] eq "C2" ? 4.13 : -0.73}]
    set x [local_x $column $tap]
    set y [bus_y $side $x]
    foreach twist $twists {
        if {abs($x - $twist) < 1.9} {
            error "T tap of column $column too near the twist at $twist"
        }
    }
    if {[kind $column 5] eq "C2"} {
        # The bottom-plate strip of a C2 below the channel rises to the bus,
        # and the T plates under it climb to that strip.
        local_rect metal4 $column 5 3.89 3.4 4.37 [expr {$y - $row_five + 0.2}]
        local_rect metal4 $column 6 -1.23 3.0 -0.23 4.45
        local_rect metal4 $column 6 -1.23 3.95 4.37 4.45
        local_rect metal4 $column 6 3.89 3.95 4.37 5.3
    } else {
        local_rect metal4 $column 5 -1.23 3.0 -0.23 [expr {$y - $row_five + 0.2}]
    }
    via via3 0.32 $x $y
}

# C2 bottom plates above the channel join the T strap of their own column
for {set column 0} {$column <= 9} {incr column} {
    if {[kind $column 4] eq "C2"} {
        local_rect metal4 $column 4 3.89 -3.4 4.37 -7.9
        local_rect metal4 $column 4 -1.23 -7.9 4.37 -7.5
    }
}

# ==============================================================================
# OUT drops and buses
# ==============================================================================
set ring_bottom [row_y 9]
set cell_bottom [expr {$ring_bottom - 8.0}]
set outn_y      [expr {$ring_bottom - 6.0}]
set outp_y      [expr {$ring_bottom - 6.95}]
set outp_via    [expr {$ring_bottom - 5.1}]
set out_port    30.0

# C3 of side P feeds back from OUTN, and C3 of side N from OUTP
set drops(P) {}
set drops(N) {}
foreach {column row} [units_of C3] {
    set x [local_x $column 3.2]
    via via2 0.28 $x [row_y $row]
    if {[side_of $column $row] eq "P"} {
        lappend drops(P) $x
        rect metal2 [expr {$x - 0.2}] [expr {$outn_y - 0.2}] [expr {$x + 0.2}] [expr {[row_y $row] + 0.25}]
    } else {
        lappend drops(N) $x
        rect metal2 [expr {$x - 0.2}] [expr {$outp_via - 0.25}] [expr {$x + 0.2}] [expr {[row_y $row] + 0.25}]
        via via2 0.28 $x $outp_via
        rect metal3 [expr {$x - 0.25}] [expr {$outp_y - 0.25}] [expr {$x + 0.25}] [expr {$outp_via + 0.25}]
    }
}

set outn_left  [expr {min(-$out_port - 0.3, [tcl::mathfunc::min {*}$drops(P)] - 0.2)}]
set outn_right [expr {max(-$out_port + 0.3, [tcl::mathfunc::max {*}$drops(P)] + 0.2)}]
rect metal2 $outn_left [expr {$outn_y - 0.2}] $outn_right [expr {$outn_y + 0.2}]
via via2 0.28 [expr {-$out_port}] $outn_y
rect metal3 [expr {-$out_port - 0.3}] $cell_bottom [expr {-$out_port + 0.3}] [expr {$outn_y + 0.3}]

set outp_left  [expr {min($out_port - 0.3, [tcl::mathfunc::min {*}$drops(N)] - 0.25)}]
set outp_right [expr {max($out_port + 0.3, [tcl::mathfunc::max {*}$drops(N)] + 0.25)}]
rect metal3 $outp_left [expr {$outp_y - 0.25}] $outp_right [expr {$outp_y + 0.25}]
rect metal3 [expr {$out_port - 0.3}] $cell_bottom [expr {$out_port + 0.3}] [expr {$outp_y + 0.25}]

# VCM tap from the bottom-plate strip of the ring unit right of the centre
local_rect metal4 5 9 3.89 -0.5 [expr {$pitch_x / 2.0 + 0.4}] 0.5
rect metal4 -0.4 $cell_bottom 0.4 [expr {$ring_bottom + 0.5}]

# ==============================================================================
# Ports
# ==============================================================================
proc port_label {name layer x1 y1 x2 y2 index} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values [grid $left] [grid $bottom] [grid $right] [grid $top]
    label $name c $layer
    port make $index
}

port_label INP  metal3 $cell_left [expr {$inp_y - 0.5}] [expr {$cell_left + 0.5}] [expr {$inp_y + 0.5}] 1
port_label INN  metal3 $cell_right [expr {$inn_y - 0.5}] [expr {$cell_right - 0.5}] [expr {$inn_y + 0.5}] 2
port_label XP   metal4 [local_x 0 -5.68] [expr {$cell_top - 0.5}] [local_x 0 -4.48] $cell_top 3
port_label XN   metal4 [local_x 9 -5.68] [expr {$cell_top - 0.5}] [local_x 9 -4.48] $cell_top 4
port_label TP   metal3 $cell_left [expr {$tp_y - 0.25}] [expr {$cell_left + 0.5}] [expr {$tp_y + 0.25}] 5
port_label TN   metal3 $cell_right [expr {$tn_y - 0.25}] [expr {$cell_right - 0.5}] [expr {$tn_y + 0.25}] 6
port_label OUTP metal3 [expr {$out_port - 0.3}] $cell_bottom [expr {$out_port + 0.3}] [expr {$cell_bottom + 0.5}] 7
port_label OUTN metal3 [expr {-$out_port - 0.3}] $cell_bottom [expr {-$out_port + 0.3}] [expr {$cell_bottom + 0.5}] 8
port_label VCM  metal4 -0.4 $cell_bottom 0.4 [expr {$cell_bottom + 0.5}] 9

# ==============================================================================
# Output
# ==============================================================================
select top cell
puts "pocna_caparray bbox (internal units): [box values]"
save pocna_caparray
gds write pocna_caparray.gds
quit -noprompt
