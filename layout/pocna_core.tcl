# ------------------------------------------------------------------------------
# pocna_core.tcl: placement and wiring of the amplifier core
# ------------------------------------------------------------------------------

# ==============================================================================
# Floor plan
# ==============================================================================
# From the bottom: the CMFB and the OTA, both flipped so that their outputs
# face each other across a VSS channel, and the capacitor array flipped so
# that its X ports face the OTA inputs. The feedback pseudo-resistors sit in
# the gap above the OTA, the T pseudo-resistors beside the array. Global nets
# run in side channels on metal4 and cross over the array on its top.

# The OTA's height, trunks and input risers are read from its cell, because
# they move whenever one of its rows changes width
snap internal
proc label_x {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 400.0}]
}
load build/layout/pocna_ota
select top cell
set ota_height     [expr {[lindex [box values] 3] / 200.0}]
set ota_width      [expr {[lindex [box values] 2] / 200.0}]

set cmfb_y         6.0
set cmfb_height    171.9
set channel        12.0
set gap            16.48
set cap_top        17.4
set cap_bottom     -90.3
set edge           97.4

set cmfb_top       [expr {$cmfb_y + $cmfb_height}]
set ota_y          [expr {$cmfb_top + $channel}]
set ota_top        [expr {$ota_y + $ota_height}]
set cap_y          [expr {$ota_top + $gap + $cap_top}]
set cap_lid        [expr {$cap_y - $cap_bottom}]

# OTA trunks at its edges (first trunk, pitch), and its input risers
set ota_trunk      [label_x VBPC]
set ota_pitch      1.2
set x_vbpc         $ota_trunk
set x_vbnc         [expr {$ota_trunk + 1 * $ota_pitch}]
set x_ota_out      [expr {$ota_trunk + 6 * $ota_pitch}]
set x_vcmfb        [expr {$ota_trunk + 7 * $ota_pitch}]
set x_ota_vbp      [expr {$ota_trunk + 8 * $ota_pitch}]
set x_ota_in       [label_x INN]

# The stubs below land on these trunks, so a trunk out of order is an error
foreach {name x} [list VBNC $x_vbnc OUTN $x_ota_out VCMFB $x_vcmfb VBP [expr {-$x_ota_vbp}]] {
    set found [label_x $name]
    if {abs($found - $x) > 0.01} {
        error "OTA port $name is at $found um, not on its trunk at $x um"
    }
}

# VDD side rails, outside the OTA
set x_rail_inner   75.35
set x_rail_outer   78.85

# side channel tracks, inside out
set x_out          85.0
set x_vcm          88.0
set x_vpr          91.0
set x_shield       92.5
set x_fsb          94.0
set x_vbp          97.0

# wiring heights
set y_escape       [expr {$ota_top + 1.2}]
set y_x            [expr {$ota_top + 4.0}]
set y_rf           [expr {$y_x + 5.5}]
set y_tp           [expr {$cap_y + 41.15}]
set y_tn           [expr {$cap_y + 42.05}]
set y_rt           [expr {$y_tn + 3.5}]
set y_inp          [expr {$cap_y + 12.8}]
set y_inn          [expr {$cap_y + 13.6}]
set y_out_top      [expr {$cap_lid + 3.0}]
set y_vcm_top      [expr {$cap_lid + 6.0}]
set y_vpr_top      [expr {$cap_lid + 9.0}]
set y_shield_top   [expr {$cap_lid + 10.5}]
set y_fsb_top      [expr {$cap_lid + 12.0}]
set core_top       [expr {$y_fsb_top + 0.4}]

# pseudo-resistor centres, right side; the left side is mirrored
set x_rf           70.5
set x_rt           77.375

file mkdir build/layout
cd build/layout

# An old core cell would be loaded and drawn over
file delete -force pocna_core.mag pocna_core.gds

# ==============================================================================
# Helpers
# ==============================================================================
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 0.32 $x $y
    square metal2 0.32 $x $y
    square via1   0.26 $x $y
}

proc via2 {x y} {
    square metal2 0.38 $x $y
    square metal3 0.38 $x $y
    square via2   0.28 $x $y
}

proc via3 {x y} {
    square metal3 0.5  $x $y
    square metal4 0.5  $x $y
    square via3   0.32 $x $y
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track_tap {x y x_track} {
    via1 $x $y
    via2 $x $y
    hwire metal3 $y $x $x_track 0.4
    via3 $x_track $y
}

proc place {cell orientation x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

load pocna_core -force

# ==============================================================================
# Placement
# ==============================================================================
place pocna_cmfb     v  0.0 [expr {$cmfb_top}]
place pocna_ota      0  0.0 $ota_y
place pocna_caparray v  0.0 $cap_y

foreach side {-1 1} {
    set orientation [expr {$side < 0 ? "h" : "0"}]
    place pocna_pseudores $orientation [expr {$side * $x_rf}] $y_rf
    place pocna_pseudores $orientation [expr {$side * $x_rt}] $y_rt
}

# ==============================================================================
# Supplies
# ==============================================================================
# VSS fills the channel between the two facing rails on metal1
rect metal1 -53.0 [expr {$cmfb_top - 2.0}] 53.0 [expr {$ota_y + 2.0}]

foreach side {-1 1} {
    set inner [expr {$side * $x_rail_inner}]
    set outer [expr {$side * $x_rail_outer}]
    rect metal1 $inner $cmfb_y $outer $ota_top
    rect metal1 [expr {$side * 53.0}] $cmfb_y $outer [expr {$cmfb_y + 2.0}]
    rect metal1 [expr {$side * $ota_width}] [expr {$ota_top - 2.0}] $outer $ota_top
}

# ==============================================================================
# Channel between OTA and CMFB
# ==============================================================================
set t_outn [expr {$ota_y - 3.0}]
set t_outp [expr {$ota_y - 6.0}]
set t_cmfb [expr {$ota_y - 9.0}]
set t_vbnc [expr {$ota_y - 1.5}]

# OTA stubs down, CMFB stubs up, on metal3
foreach {x y} [list [expr {-$x_ota_out}] $t_outp $x_ota_out $t_outn $x_vcmfb $t_cmfb] {
    vwire metal3 $x [expr {$y - 0.25}] $ota_y 0.6
    via3 $x $y
}
foreach {x y} [list -43.0 $t_outp 43.0 $t_outn -46.6 $t_cmfb] {
    vwire metal3 $x $cmfb_top [expr {$y + 0.25}] 0.6
    via3 $x $y
}

hwire metal4 $t_outn [expr {-$x_out - 0.4}] $x_ota_out 0.8
hwire metal4 $t_outp [expr {-$x_ota_out}] [expr {$x_out + 0.4}] 0.8
hwire metal4 $t_cmfb -46.6 $x_vcmfb 0.8

# VBNC leaves on metal2 under the OTA stubs
vwire metal3 $x_vbnc [expr {$t_vbnc - 0.2}] $ota_y 0.6
via2 $x_vbnc $t_vbnc
hwire metal2 $t_vbnc $x_vbnc $edge 0.4

# ==============================================================================
# Outputs, side channels and top
# ==============================================================================
foreach side {-1 1} {
    set y_start [expr {$side < 0 ? $t_outn : $t_outp}]
    vwire metal4 [expr {$side * $x_out}] [expr {$y_start - 0.4}] [expr {$y_out_top + 0.4}] 0.8
    hwire metal4 $y_out_top [expr {$side * $x_out}] [expr {$side * 30.0}] 0.8
    vwire metal3 [expr {$side * 30.0}] $cap_lid [expr {$y_out_top + 0.25}] 0.6
    via3 [expr {$side * 30.0}] $y_out_top
}

# VCM and VBP from the CMFB, which faces down, to the bottom edge
vwire metal3 42.4  0.0 [expr {$cmfb_y + 0.3}] 0.6
vwire metal3 -47.8 0.0 [expr {$cmfb_y + 0.3}] 0.6
hwire metal3 3.0 42.1 [expr {$x_vcm + 0.25}] 0.8
hwire metal3 3.0 -47.5 [expr {-$x_vbp - 0.25}] 0.8
via3 $x_vcm 3.0
via3 [expr {-$x_vbp}] 3.0

vwire metal4 $x_vcm 2.6 [expr {$y_vcm_top + 0.4}] 0.8
vwire metal4 [expr {-$x_vcm}] [expr {$y_rf - 1.4}] [expr {$y_vcm_top + 0.4}] 0.8
foreach {x y} [list $x_vpr $y_vpr_top $x_fsb $y_fsb_top] {
    vwire metal4 $x [expr {$y_rf - 0.2}] [expr {$y + 0.4}] 0.8
    vwire metal4 [expr {-$x}] [expr {$y_rf - 0.2}] [expr {$y + 0.4}] 0.8
    hwire metal4 $y [expr {-$x - 0.4}] [expr {$x + 0.4}] 0.8
}
hwire metal4 $y_vcm_top [expr {-$x_vcm - 0.4}] [expr {$x_vcm + 0.4}] 0.8
vwire metal4 0.0 $cap_lid $y_vcm_top 0.8

# A VSS line runs between the VPR and FSB tracks, because each FS edge
# would otherwise step VPR. It is tied to the VSS channel below the OTA stubs.
set y_shield_tap [expr {$cmfb_top + 0.6}]
foreach side {-1 1} {
    set x [expr {$side * $x_shield}]
    vwire metal4 $x [expr {$y_shield_tap - 0.25}] [expr {$y_shield_top + 0.4}] 0.8
    track_tap [expr {$side * 50.0}] $y_shield_tap $x
}
hwire metal4 $y_shield_top [expr {-$x_shield - 0.4}] [expr {$x_shield + 0.4}] 0.8

# VPR reaches the top edge under the FSB line
via3 -5.0 $y_vpr_top
vwire metal3 -5.0 $y_vpr_top $core_top 0.6

# VBP from the OTA to the bottom, outside every other track
vwire metal4 [expr {-$x_vbp}] 2.6 [expr {$y_escape + 0.4}] 0.8
vwire metal3 [expr {-$x_ota_vbp}] $ota_top [expr {$y_escape + 0.2}] 0.6
hwire metal3 $y_escape [expr {-$x_ota_vbp - 0.3}] [expr {-$x_vbp}] 0.4
via3 [expr {-$x_vbp}] $y_escape

# VBPC leaves outside the X risers
vwire metal3 $x_vbpc $ota_top [expr {$y_escape + 0.2}] 0.6
hwire metal3 $y_escape $x_vbpc $edge 0.4

# ==============================================================================
# Array inputs
# ==============================================================================
hwire metal3 $y_inp -63.9 [expr {-$edge}] 1.0
hwire metal3 $y_inn 63.9 $edge 1.0

# ==============================================================================
# X and T nodes
# ==============================================================================
# The X nodes rise from the pair on metal3, jog just above the OTA out to the
# switch of the feedback pseudo-resistor, and meet the array on metal4.
foreach side {-1 1} {
    set x_cap [expr {$side * 51.88}]
    set x_ota [expr {$side * $x_ota_in}]
    set x_end [expr {$side * ($x_rf - 9.0 + 0.2)}]
    vwire metal4 $x_cap [expr {$y_x - 0.3}] [expr {$ota_top + $gap}] 1.2
    via3 $x_cap $y_x
    hwire metal3 $y_x $x_end [expr {$x_ota - $side * 0.3}] 0.4
    vwire metal3 $x_ota $ota_top [expr {$y_x + 0.2}] 0.6
}

foreach side {-1 1} y_t [list $y_tp $y_tn] {
    set x_a [expr {$side * ($x_rt - 9.0)}]
    hwire metal3 $y_t $x_a [expr {$side * 63.9}] 0.5
}

# ==============================================================================
# Pseudo-resistor wiring
# ==============================================================================
# A of each cell drops on metal1 to its X or T line. B, VW, VPR and FSB run
# out on metal2 or metal3 to the side channel, under the metal4 tracks they
# cross. A VSS line on metal3 separates the VPR and FSB runs, and FSB passes
# the VPR track on metal2 under a VSS cover.
proc pseudores_wiring {side y_t} {
    global x_rf y_rf x_rt y_rt y_x x_out x_vcm x_vpr x_fsb x_shield
    foreach {x_centre y_centre y_a x_b_track} [list $x_rf $y_rf $y_x $x_out $x_rt $y_rt $y_t $x_vcm] {
        set x_well   [expr {$side * ($x_centre - 6.375)}]
        set x_gate   [expr {$side * $x_centre}]
        set x_switch [expr {$side * ($x_centre - 9.0)}]
        set y_b      [expr {$y_centre + 2.13}]
        set y_well   [expr {$y_centre - 0.93}]
        set y_gate   [expr {$y_centre + 0.35}]
        set y_switch [expr {$y_centre + 4.0}]
        set y_shield [expr {$y_centre + 1.3}]
        set x_under  [expr {$side * ($x_vpr - 1.5)}]
        set x_over   [expr {$side * ($x_shield + 0.1)}]

        vwire metal1 $x_switch $y_a [expr {$y_centre - 2.0}] 0.23
        via1 $x_switch $y_a
        via2 $x_switch $y_a

        hwire metal2 $y_b [expr {$side * ($x_centre + 4.22)}] [expr {$side * $x_b_track}] 0.3
        via2 [expr {$side * $x_b_track}] $y_b
        via3 [expr {$side * $x_b_track}] $y_b

        track_tap $x_well $y_well [expr {$side * $x_vcm}]
        track_tap $x_gate $y_gate [expr {$side * $x_vpr}]

        hwire metal3 $y_shield [expr {$side * ($x_centre - 2.0)}] [expr {$side * $x_shield}] 0.4
        via3 [expr {$side * $x_shield}] $y_shield
        vwire metal3 [expr {$side * $x_vpr}] [expr {$y_shield - 0.2}] [expr {$y_switch + 0.8}] 1.2

        via1 $x_switch $y_gate
        via2 $x_switch $y_gate
        vwire metal3 $x_switch $y_gate [expr {$y_switch + 0.2}] 0.4
        hwire metal3 $y_switch [expr {$x_switch - $side * 0.2}] $x_under 0.4
        via2 $x_under $y_switch
        hwire metal2 $y_switch $x_under $x_over 0.4
        via2 $x_over $y_switch
        hwire metal3 $y_switch $x_over [expr {$side * $x_fsb}] 0.4
        via3 [expr {$side * $x_fsb}] $y_switch
    }
}

pseudores_wiring -1 $y_tp
pseudores_wiring  1 $y_tn

# ==============================================================================
# Labels
# ==============================================================================
pin VDD  metal1 [expr {-$x_rail_outer}] [expr {$cmfb_y + 10.0}] [expr {-$x_rail_inner}] [expr {$cmfb_y + 12.0}] 1
pin VSS  metal1 -52.0 [expr {$cmfb_top + 1.0}] 52.0 [expr {$ota_y - 1.0}] 2
pin INP  metal3 [expr {-$edge}] [expr {$y_inp - 0.5}] [expr {-$edge + 0.5}] [expr {$y_inp + 0.5}] 3
pin INN  metal3 [expr {$edge - 0.5}] [expr {$y_inn - 0.5}] $edge [expr {$y_inn + 0.5}] 4
pin OUTP metal4 [expr {$x_out - 0.4}] 300.0 [expr {$x_out + 0.4}] 301.0 5
pin OUTN metal4 [expr {-$x_out - 0.4}] 300.0 [expr {-$x_out + 0.4}] 301.0 6
pin VCM  metal3 42.1 0.0 42.7 0.5 7
pin VBP  metal3 -48.1 0.0 -47.5 0.5 8
pin VBPC metal3 [expr {$edge - 0.5}] [expr {$y_escape - 0.2}] $edge [expr {$y_escape + 0.2}] 9
pin VBNC metal2 [expr {$edge - 0.5}] [expr {$t_vbnc - 0.2}] $edge [expr {$t_vbnc + 0.2}] 10
pin VPR  metal3 -5.3 [expr {$core_top - 0.5}] -4.7 $core_top 11
pin FSB  metal4 4.6 [expr {$y_fsb_top - 0.4}] 5.4 $core_top 12

pin XP    metal3 -54.0 [expr {$y_x - 0.2}] -53.5 [expr {$y_x + 0.2}] 0
pin XN    metal3 53.5 [expr {$y_x - 0.2}] 54.0 [expr {$y_x + 0.2}] 0
pin TP    metal3 -65.5 [expr {$y_tp - 0.25}] -65.0 [expr {$y_tp + 0.25}] 0
pin TN    metal3 65.0 [expr {$y_tn - 0.25}] 65.5 [expr {$y_tn + 0.25}] 0
pin VCMFB metal4 0.0 [expr {$t_cmfb - 0.4}] 1.0 [expr {$t_cmfb + 0.4}] 0

# ==============================================================================
# Output
# ==============================================================================
select top cell
puts "pocna_core bbox (internal units): [box values]"
save pocna_core
gds write pocna_core.gds
quit -noprompt
