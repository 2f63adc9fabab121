# ------------------------------------------------------------------------------
# pocna_pseudores.tcl: pseudo-resistor pair and fast-settle switch
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc device {cell l nf} {
    load $cell -force
    box 0 0 0 0
    sky130::sky130_fd_pr__pfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
        [list w 0.42 l $l nf $nf guard 0 botc 0]]
    save $cell
}

snap internal
file mkdir build/layout
cd build/layout

# Cells left from an earlier run would be loaded and drawn over
file delete -force pocna_pr_pair.mag pocna_pr_switch.mag pocna_pseudores.mag

# ==============================================================================
# Devices
# ==============================================================================
# One thick-oxide stripe, B | MB | M | MA | A | MS | B. The generator draws
# one length per call, so the pair and the switch are two cells whose A
# contact columns coincide, and A is a single contacted diffusion 0.29 um long
# between MA's and MS's gates. M is contacted but stays unwired.
device pocna_pr_pair   4   2
device pocna_pr_switch 0.5 1

# The switch's contacts sit 0.395 um either side of its centre, so a centre
# at -4.685 puts its right column on the pair's A column at -4.29.
load pocna_pseudores -force
foreach {cell x} {pocna_pr_pair 0 pocna_pr_switch -4.685} {
    set x [expr {int(round($x * 200))}]
    box values $x 0 $x 0
    getcell $cell child 0 0 parent $x 0
}

# ==============================================================================
# Well and tap
# ==============================================================================
rect nwell          -7.2   -1.45    4.77   0.53
rect mvnsubdiff     -6.84  -1.075  -5.91  -0.785
rect mvnsubdiffcont -6.46  -1.015  -6.29  -0.845
rect locali         -6.54  -1.015  -6.21  -0.845
rect viali          -6.46  -1.015  -6.29  -0.845
rect metal1         -6.52  -1.075  -6.23  -0.785
rect metal1         -7.905 -1.0    -4.845 -0.86

# ==============================================================================
# Wiring
# ==============================================================================
# Gates on metal1, VPR across the pair and FSB out to the switch port
rect metal1 -4.125 0.235  4.125 0.465
rect metal1 -9.475 0.235 -4.455 0.465

# A leaves its contact downwards and runs below the stripe, away from B
rect metal1 -4.405 -2.2  -4.175 -0.3
rect metal1 -9.115 -2.2  -4.175 -1.97

# B joins the two stripe ends on metal2 above the devices
via1 -5.08 -0.18
via1  4.29 -0.18
rect metal2 -5.15 -0.18 -5.01  2.2
rect metal2 -5.15  2.06  4.36  2.2
rect metal2  4.22 -0.18  4.36  2.2

# ==============================================================================
# Ports
# ==============================================================================
pin A   metal1 -9.115 -2.2 -8.885 -1.97
pin B   metal2  4.22  2.06  4.36  2.2
pin VPR metal1 -1.0   0.235 1.0   0.465
pin FSB metal1 -9.475 0.235 -8.525 0.465
pin VW  metal1 -7.905 -1.0 -4.845 -0.86

save pocna_pseudores
gds write pocna_pseudores.gds
quit -noprompt
