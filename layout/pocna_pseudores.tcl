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

file mkdir build/layout
cd build/layout

# Cells left from an earlier run would be loaded and drawn over
file delete -force pocna_pr_pair.mag pocna_pr_switch.mag pocna_pseudores.mag

# ---- Devices -----------------------------------------------------------------
# The pair is one straight thick-oxide stripe of two gates. The shared middle
# diffusion is M and stays unwired, so its only field edge is the stripe's
# width at each end.
load pocna_pr_pair -force
box 0 0 0 0
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
    {w 0.42 l 4 nf 2 guard 1 viagl 100 botc 0}]
save pocna_pr_pair

# The switch is LVT, because a thick gate sees only VCM of drive. A sits
# between its two fingers, so A has 0.58 um of field edge.
load pocna_pr_switch -force
box 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    {w 0.42 l 0.35 nf 2 guard 1 viagr 100 botc 0}]
save pocna_pr_switch

# ---- Placement ---------------------------------------------------------------
# getcell puts a cell's fixed bounding box at the box, so each box below is
# the device's centre less half its bounding box.
load pocna_pseudores -force
box values -4.96um -1.045um -4.96um -1.045um
getcell pocna_pr_pair
box values -10.21um -0.865um -10.21um -0.865um
getcell pocna_pr_switch

# ---- Gates -------------------------------------------------------------------
rect metal1 -4.125 0.235  4.125 0.465
rect metal1 -9.475 0.235 -8.525 0.465

# ---- A: switch drain to the pair's A end, on metal1 below the devices --------
# Gates are contacted at the top only, so A leaves both devices downwards and
# stays on another layer and side than B.
rect metal1 -9.115 -2.2  -8.885 -0.3
rect metal1 -9.115 -2.2  -4.175 -1.97
rect metal1 -4.405 -2.2  -4.175 -0.3

# ---- B: switch sources to the pair's B end, above the devices ----------------
via1 -9.64 -0.18
via1 -8.36 -0.18
via1  4.29 -0.18
rect metal2 -9.71 -0.18 -9.57  2.2
rect metal2 -8.43 -0.18 -8.29  2.2
rect metal2 -9.71  2.06  4.36  2.2
rect metal2  4.22 -0.18  4.36  2.2

# ---- Well taps to VW ---------------------------------------------------------
rect metal1 -7.905 -1.0 -4.845 -0.86
rect metal1 -7.905 -1.0 -7.675  0.63
rect metal1 -5.075 -1.0 -4.845  0.63

# ---- Ports -------------------------------------------------------------------
pin A   metal1 -9.115 -2.2 -8.885 -1.97
pin B   metal2  4.22  2.06  4.36  2.2
pin VPR metal1 -1.0   0.235 1.0   0.465
pin FSB metal1 -9.475 0.235 -8.525 0.465
pin VW  metal1 -7.905 -1.0 -4.845 -0.86

save pocna_pseudores
gds write pocna_pseudores.gds
quit -noprompt
