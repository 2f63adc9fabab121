# ------------------------------------------------------------------------------
# pocna_ota.tcl: fully differential folded-cascode OTA
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] devices.tcl]
open_cell pocna_ota
set TIE_NEAR 1        ;# ring ties run to the side of their trunk

# ==============================================================================
# Floor plan
# ==============================================================================
# From the bottom: the PMOS current sources and the PMOS cascodes in VDD
# wells, the NMOS cascodes and sinks in one substrate ring, and the input pair
# on top in a VDD well of its own, so that its gates face the capacitor array.
# Its ring meets the top rail. The fold nodes run from the pair into the NMOS
# rows just below it.
#
# The pair is two rows that face each other with their gate contacts, and the
# two input lines run between them. XP leaves on the left and XN on the right
# on metal3, just outside the pair's ring, and reach the top edge there.
# The bias resistors stand outside the trunk channels, R1, R2 and R3 at the
# bottom and the R4 and R5 chains at the top.

# ==============================================================================
# Devices
# ==============================================================================
set dT   [mkdev sky130_fd_pr__pfet_01v8     {w 5 l 8 nf 2}]                ;# XM1/4/5 units
set dTD  [mkdev sky130_fd_pr__pfet_01v8     {w 5 l 8 nf 1}]                ;# source dummy
set dPC  [mkdev sky130_fd_pr__pfet_01v8     {w 10 l 1 nf 2}]               ;# XM6/7 units
set dPCD [mkdev sky130_fd_pr__pfet_01v8     {w 10 l 1 nf 1}]               ;# cascode dummy
set dNC  [mkdev sky130_fd_pr__nfet_01v8     {w 5 l 5 nf 2}]                ;# XM8/9 units
set dNCD [mkdev sky130_fd_pr__nfet_01v8     {w 5 l 5 nf 1}]                ;# cascode dummy
set dS   [mkdev sky130_fd_pr__nfet_01v8     {w 7 l 14 nf 1}]               ;# XM10/11 units and dummies

# The pair's source and drain contacts cover the middle 20 % of each finger,
# the least the generator draws. Full-length contacts would add about 0.5 fF
# per finger between gate and diffusion metal, 47 fF on each input, half of
# it to the fold node, where it is Miller-multiplied.
set short {diffcov 20 viasrc 20 viadrn 20}
set dIN  [mkdev sky130_fd_pr__pfet_01v8_lvt [dict merge {w 10 l 0.45 nf 9} $short]] ;# XM2/3, lower row
set dINU [mkdev sky130_fd_pr__pfet_01v8_lvt [dict merge {w 10 l 0.45 nf 9 topc 0 botc 1} $short]]
set dID  [mkdev sky130_fd_pr__pfet_01v8_lvt [dict merge {w 10 l 0.45 nf 1} $short]] ;# pair dummies
set dIDU [mkdev sky130_fd_pr__pfet_01v8_lvt [dict merge {w 10 l 0.45 nf 1 topc 0 botc 1} $short]]

# trunk channel of each routed net (L: P side, R: N side), inside out;
# the P and N nets sit at mirrored places
set TRUNKS {
  L {tail tailsrc topsrcp topp foldp sinkp OUTP VDD VBP}
  R {VBPC VBNC topsrcn topn foldn sinkn OUTN VCMFB VSS}
}
set TOPPORTS {VBP VBPC}
set BOTPORTS {OUTP OUTN VBNC VCMFB}

# ==============================================================================
# Rows
# ==============================================================================
# unit = {def gatenet evencolumnnet oddcolumnnet}
set rowspecs {}

# PMOS current sources XM1 (T) XM4 (P) XM5 (N): 8 rows of 5, one-finger dummies
# at the ends. P and N cross in the middle two rows, so both have the centroid
# of the array.
set T [list $dT VBP tailsrc tail]
set P [list $dT VBP topsrcp topp]
set N [list $dT VBP topsrcn topn]
set D [list $dTD]
for {set r 0} {$r < 8} {incr r} {
  switch $r {
    3       {set un [list $D $T $P $T $N $T $D]}
    4       {set un [list $D $T $N $T $P $T $D]}
    default {set un [list $D $T $T $T $T $T $D]}
  }
  if {$r == 3 || $r == 4} {
    set lines {tailsrc 0.4 topsrcp 1.2 topsrcn 2.0 tail 2.8 topp 3.6 topn 4.4}
  } else {
    set lines {tailsrc 1.2 tail 2.8}
  }
  lappend rowspecs [list psrc$r psrc $un $lines {}]
}

# PMOS cascodes XM6 (A) XM7 (B), own VDD well: ABBA
set A [list $dPC VBPC topp OUTP]
set B [list $dPC VBPC topn OUTN]
set D [list $dPCD]
lappend rowspecs [list pcas pcas [list $D $A $B $B $A $D] {topp 1.5 topn 3.5 OUTP 6.0 OUTN 8.0} {}]

# NMOS cascodes XM8 (A) XM9 (B): 4 rows, ABBA and BAAB alternating
set A [list $dNC VBNC foldp OUTP]
set B [list $dNC VBNC foldn OUTN]
set D [list $dNCD]
for {set r 0} {$r < 4} {incr r} {
  if {$r % 2 == 0} {set un [list $D $A $B $B $A $D]} else {set un [list $D $B $A $A $B $D]}
  lappend rowspecs [list ncas$r nmos $un {foldp 0.5 OUTP 1.6 OUTN 2.7 foldn 3.8} {}]
}

# NMOS sinks: 8 rows x 5 units, checkerboard of XM10 (A) and XM11 (B)
set A [list $dS VCMFB sinkp foldp]
set B [list $dS VCMFB sinkn foldn]
set D [list $dS]
for {set r 0} {$r < 8} {incr r} {
  if {$r % 2 == 0} {set un [list $D $A $B $A $B $A $D]} else {set un [list $D $B $A $B $A $B $D]}
  lappend rowspecs [list nsink$r nmos $un {foldp 0.8 sinkp 2.4 sinkn 4.0 foldn 5.6} {}]
}

# ==============================================================================
# Input pair
# ==============================================================================
# XM2 (A) and XM3 (B) in units of nine fingers, ten to a row, checkerboard.
# The lower row has its gate contacts on top, the upper row at the bottom.
# INP and INN run between them on metal3, XNEAR from the nearer strip and
# XGAP apart. Each row puts its gate vias to one side of the strip centre, so
# the stubs of the two rows never meet.
set XNEAR  1.2
set XGAP   2.0
set XSPAN  [expr {2 * $XNEAR + $XGAP}]     ;# from lower to upper gate strip
set XFAR   [expr {$XNEAR + $XGAP}]

# offset of a unit's gate via from the foot of its contacts
proc gate_offset {g gdir} {
  set cols $::GEO($g,cols)
  set pcs $::GEO($g,pcs)
  set mid [expr {([lindex $pcs 0 1] + [lindex $pcs 0 3])/2.0 - [lindex $cols 0 1]}]
  set span [expr {[lindex $cols 0 3] - [lindex $cols 0 1]}]
  if {$gdir > 0} {return [expr {max($mid, $span + 0.36)}]}
  return [expr {min($mid, -0.36)}]
}

# The short contacts sit mid-finger, so each row's contacts start above its
# diffusion by the length they leave uncovered.
proc pair_rows {upper upperlines units y0 lines glines} {
  set cols $::GEO($::dIN,cols)
  set span [expr {[lindex $cols 0 3] - [lindex $cols 0 1]}]
  set inset [expr {(10.0 - 0.12 - $span)/2.0}]
  row $units [expr {$y0 + $inset}] $lines $glines 1 -1.5
  set ::XLINE [expr {$y0 + $inset + [gate_offset $::dIN 1]}]
  set y1 [expr {$::XLINE + $::XSPAN - [gate_offset $::dINU -1]}]
  set ::PAIRXR $::XRING
  set top [row $upper $y1 $upperlines [list INN $::XNEAR INP $::XFAR] -1 1.5]
  return [expr {max($top, $y1 + $span + $inset + 0.1)}]
}

set A [list $dIN INP tail foldn]
set B [list $dIN INN tail foldp]
set AU [list $dINU INP tail foldn]
set BU [list $dINU INN tail foldp]
set lower [list $dID]
set upper [list $dIDU]
for {set k 0} {$k < 10} {incr k} {
  lappend lower [expr {$k % 2 == 0 ? $A : $B}]
  lappend upper [expr {$k % 2 == 0 ? $BU : $AU}]
}
lappend lower $dID
lappend upper $dIDU
# the three lines of each row sit on the short contacts
set cols $GEO($dIN,cols)
set mid [expr {([lindex $cols 0 3] - [lindex $cols 0 1])/2.0}]
set lo [expr {$mid - 0.8}]
set hi [expr {$mid + 0.8}]
lappend rowspecs [list pair pair $lower [list foldp $lo tail $mid foldn $hi] [list INP $XNEAR INN $XFAR] \
    [list pair_rows $upper [list foldn $lo tail $mid foldp $hi]]]

# ==============================================================================
# Placement
# ==============================================================================
# groups from the bottom: name, well, what its tap ring is tied to
build_groups $rowspecs {psrc nwell VDD pcas nwell VDD nmos psub VSS pair nwell VDD}

# ==============================================================================
# Inputs
# ==============================================================================
# The input lines leave the line list, so they get no trunk. Each gate via
# steps up to a metal3 line that runs out past the pair's ring to its riser,
# which climbs to the top edge.
set XRISE [expr {$PAIRXR + 2.0}]
set kept {}
foreach ln $LINES {
  if {[lindex $ln 0] ni {INP INN}} {lappend kept $ln}
}
set LINES $kept
foreach net {INP INN} side {-1 1} {
  set y [expr {$net eq "INP" ? $XLINE + $XNEAR : $XLINE + $XFAR}]
  set x [expr {$side * $XRISE}]
  set xs [list $x]
  foreach gv $GVIAS {
    lassign $gv gn gx gy
    if {$gn ne $net} continue
    v2 $gx $gy
    lappend xs $gx
  }
  set xa [tcl::mathfunc::min {*}$xs]
  set xb [tcl::mathfunc::max {*}$xs]
  pt m3 [expr {$xa-0.2}] [expr {$y-0.2}] [expr {$xb+0.2}] [expr {$y+0.2}]
  pt m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] $YTOP
  dict set PORTBOX $net [list metal3 [expr {$x-0.3}] [expr {$YTOP-0.6}] [expr {$x+0.3}] $YTOP]
}

# ==============================================================================
# Resistors
# ==============================================================================
set rx0 [expr {$XCH + [ntrunks] * $TP + 1.0}]
resistor R1 0.35 9 [expr {-$rx0}] bot VSS sinkp
resistor R2 0.35 9 $rx0           bot VSS sinkn

# R3 stands beside R1, higher up, with both ends on trunks
set g [mkdev sky130_fd_pr__res_high_po_0p35 {w 0.35 l 7.3}]
set xp $GEO($g,xpc)
set x3 [expr {-$rx0 - 2.4}]
set oy [expr {16.0 - [lindex $xp 0 1]}]
place $g $x3 $oy
lappend RLINES [list tailsrc $x3 [expr {$oy + ([lindex $xp 0 1]+[lindex $xp 0 3])/2.0}] -1]
lappend RLINES [list VDD $x3 [expr {$oy + ([lindex $xp end 1]+[lindex $xp end 3])/2.0}] 1]

# R4 and R5: four segments in series below the top rail. The outer segment
# meets the rail, the inner one the source's trunk.
proc topchain {lseg n xin dir net} {
  set g [mkdev sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $lseg]]
  set xp $::GEO($g,xpc)
  set oy [expr {$::YTOP - 3.0 - [lindex $xp end 3]}]
  set bc [expr {$oy + ([lindex $xp 0 1]+[lindex $xp 0 3])/2.0}]
  set tc [expr {$oy + ([lindex $xp end 1]+[lindex $xp end 3])/2.0}]
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$xin + $dir * $i * 1.4}]
    place $g $x $oy
    if {$i < $n - 1} {
      set x2 [expr {$x + $dir * 1.4}]
      set yj [expr {$i % 2 == 0 ? $bc : $tc}]
      pt m1 [expr {min($x,$x2)-0.125}] [expr {$yj-0.16}] [expr {max($x,$x2)+0.125}] [expr {$yj+0.16}]
    }
  }
  set xout [expr {$xin + $dir * ($n-1) * 1.4}]
  pt m1 [expr {$xout-0.16}] $tc [expr {$xout+0.16}] [expr {$::YTOP - 1.0}]
  lappend ::RLINES [list $net $xin $tc -1]
}
topchain 36.2 4 [expr {-$rx0}] -1 topsrcp
topchain 36.2 4 $rx0            1 topsrcn

finish $TOPPORTS $BOTPORTS {VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB} [expr {$rx0 + 6.0}]
quit -noprompt
