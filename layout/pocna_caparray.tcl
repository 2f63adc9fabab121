# ------------------------------------------------------------------------------
# pocna_caparray.tcl: common-centroid MIM array of C1 to C4
# ------------------------------------------------------------------------------

# ==============================================================================
# Floor plan
# ==============================================================================
# Columns -1 and 10 and rows -1 and 9 are the dummy ring. Rows 0 to 4 hold
# the X plates (C1, C2) and rows 5 to 8 the T plates (C3, C4), with a wider
# channel between rows 4 and 5 for the T buses. Columns 5 to 10 are drawn
# mirrored, so the array is symmetric about x = 0 with P and N swapped.

set pitch_x        10.4
set pitch_y        8.8
set pitch_channel  11.9
set side_p         {0 3 4 7 8}
set side_n         {1 2 5 6 9}
set unit           pocna_caparray_unit

# unit outline, in the unit's own frame
set strip_y        3.6
set bottom_x       4.39
set bottom_y       3.66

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
    return [expr {$column >= 5}]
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
proc side_of {column} {
    return [expr {$column in $::side_p ? "P" : "N"}]
}

proc kind {column row} {
    if {$column < 0 || $column > 9 || $row < 0 || $row > 8} {
        return D
    }
    if {$row <= 4} {
        if {$row == 4 && $column in {0 8 1 9}} {
            return C2
        }
        return C1
    }
    if {[list $column $row] in {{3 6} {7 7} {6 6} {2 7}}} {
        return C3
    }
    if {$row == 8 && $column in {0 8 1 9}} {
        return D
    }
    return C4
}

proc top_net {column row} {
    set side [side_of $column]
    switch [kind $column $row] {
        C1 - C2 { return X$side }
        C3 - C4 { return T$side }
        default { return VCM }
    }
}

proc bottom_net {column row} {
    set side [side_of $column]
    set other [expr {$side eq "P" ? "N" : "P"}]
    switch [kind $column $row] {
        C1      { return IN$side }
        C2      { return T$side }
        C3      { return OUT$other }
        default { return VCM }
    }
}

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

# XN stubs step up to metal5 below the XP bus and cross it there
foreach column [concat $side_p $side_n] {
    local_rect metal4 $column 0 -4.48 2.0 -3.9 3.0
    set centre [local_x $column -5.08]
    if {$column in $side_p} {
        local_rect metal4 $column 0 -5.68 2.0 -4.48 [expr {$ring_top + 2.58}]
    } else {
        local_rect metal4 $column 0 -5.68 2.0 -4.48 [expr {$ring_top + 1.48}]
        rect via4 [expr {$centre - 0.59}] [expr {$ring_top + 0.3}] \
            [expr {$centre + 0.59}] [expr {$ring_top + 1.48}]
        rect metal5 [expr {$centre - 0.8}] [expr {$ring_top + 0.18}] \
            [expr {$centre + 0.8}] [expr {$ring_top + 4.6}]
    }
}

set xp_left  [local_x 0 -5.68]
set xp_right [local_x 8 -5.68]
rect metal4 $xp_left [expr {$ring_top + 1.78}] $xp_right [expr {$ring_top + 2.58}]
rect metal4 $xp_left [expr {$ring_top + 1.78}] [local_x 0 -4.48] $cell_top

set xn_left  [expr {[local_x 1 -5.08] - 0.8}]
set xn_right [expr {[local_x 9 -5.08] + 0.8}]
rect metal5 $xn_left [expr {$ring_top + 3.0}] $xn_right [expr {$ring_top + 4.6}]
rect metal4 [local_x 9 -4.48] [expr {$ring_top + 1.0}] [local_x 9 -5.68] $cell_top

# ==============================================================================
# IN buses on metal2
# ==============================================================================
# Both buses run under the gap between rows 1 and 2, where metal3 of the
# plates lies above them.
set gap_y [expr {([row_y 1] + [row_y 2]) / 2.0}]
set inp_y [expr {$gap_y + 0.4}]
set inn_y [expr {$gap_y - 0.4}]

foreach column $side_p {
    via via2 0.28 [local_x $column 3.2] $inp_y
}
foreach column $side_n {
    via via2 0.28 [local_x $column 3.2] $inn_y
}
rect metal2 $cell_left [expr {$inp_y - 0.2}] [expr {[local_x 8 3.2] + 0.2}] [expr {$inp_y + 0.2}]
rect metal2 [expr {[local_x 1 3.2] - 0.2}] [expr {$inn_y - 0.2}] $cell_right [expr {$inn_y + 0.2}]

set pad_inner [expr {[column_x -1] - 5.7}]
rect metal3 $cell_left [expr {$inp_y - 0.5}] $pad_inner [expr {$inp_y + 0.5}]
via via2 0.28 [expr {$cell_left + 0.5}] $inp_y
rect metal3 $cell_right [expr {$inn_y - 0.5}] [expr {-$pad_inner}] [expr {$inn_y + 0.5}]
via via2 0.28 [expr {$cell_right - 0.5}] $inn_y

# ==============================================================================
# T channel
# ==============================================================================
# A VCM shield on metal3 keeps the T buses away from the IN plates of row 4.
set row_four  [row_y 4]
set shield_y  [list [expr {$row_four - 5.3}] [expr {$row_four - 4.8}]]
set tp_y      [expr {$row_four - 5.95}]
set tn_y      [expr {$row_four - 6.85}]

rect metal3 [local_x -1 -1.5] [lindex $shield_y 0] [local_x 10 -1.5] [lindex $shield_y 1]
foreach column {-1 10} {
    via via3 0.32 [local_x $column -0.73] [expr {$row_four - 5.05}]
}

rect metal3 $cell_left [expr {$tp_y - 0.25}] [expr {[local_x 8 -0.73] + 0.8}] [expr {$tp_y + 0.25}]
rect metal3 [expr {[local_x 1 -0.73] - 0.8}] [expr {$tn_y - 0.25}] $cell_right [expr {$tn_y + 0.25}]

set row_five_top [expr {[row_y 5] + 3.0 - $row_four}]
foreach column [concat $side_p $side_n] {
    set bus_y [expr {$column in $side_p ? $tp_y : $tn_y}]
    local_rect metal4 $column 4 -1.23 $row_five_top -0.23 [expr {$bus_y - $row_four + 0.2}]
    via via3 0.32 [local_x $column -0.73] $bus_y
}

# C2 bottom plates join the T plates of their own column
foreach column {0 8 1 9} {
    local_rect metal4 $column 4 3.89 -3.4 4.37 -7.9
    local_rect metal4 $column 4 -1.23 -7.9 4.37 -7.5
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

foreach {column row} {3 6 7 7 6 6 2 7} {
    set x [local_x $column 3.2]
    via via2 0.28 $x [row_y $row]
    if {[side_of $column] eq "P"} {
        rect metal2 [expr {$x - 0.2}] [expr {$outn_y - 0.2}] [expr {$x + 0.2}] [expr {[row_y $row] + 0.25}]
    } else {
        rect metal2 [expr {$x - 0.2}] [expr {$outp_via - 0.25}] [expr {$x + 0.2}] [expr {[row_y $row] + 0.25}]
        via via2 0.28 $x $outp_via
        rect metal3 [expr {$x - 0.25}] [expr {$outp_y - 0.25}] [expr {$x + 0.25}] [expr {$outp_via + 0.25}]
    }
}

rect metal2 [expr {-$out_port - 0.3}] [expr {$outn_y - 0.2}] [expr {[local_x 7 3.2] + 0.2}] [expr {$outn_y + 0.2}]
via via2 0.28 [expr {-$out_port}] $outn_y
rect metal3 [expr {-$out_port - 0.3}] $cell_bottom [expr {-$out_port + 0.3}] [expr {$outn_y + 0.3}]

rect metal3 [expr {[local_x 2 3.2] - 0.25}] [expr {$outp_y - 0.25}] [expr {$out_port + 0.3}] [expr {$outp_y + 0.25}]
rect metal3 [expr {$out_port - 0.3}] $cell_bottom [expr {$out_port + 0.3}] [expr {$outp_y + 0.25}]

# VCM tap between the two middle units of the bottom ring
rect metal4 -1.4 [expr {$ring_bottom - 0.5}] 1.4 [expr {$ring_bottom + 0.5}]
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
