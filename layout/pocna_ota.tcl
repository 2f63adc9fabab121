# ------------------------------------------------------------------------------
# pocna_ota.tcl: fully differential folded-cascode OTA
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] devices.tcl]
open_cell pocna_ota

# ==============================================================================
# Floor plan
# ==============================================================================
# From the bottom: the NMOS sinks and cascodes in one substrate ring, the PMOS
# cascodes in their own VDD well, the input pair in a well tied to its tail,
# and the PMOS current sources in the VDD well. The bias resistors stand
# outside the trunk channels, R1 and R2 at the bottom and R3 to R5 at the top.

# ==============================================================================
# Devices
# ==============================================================================
set dT  [mkdev sky130_fd_pr__pfet_01v8     {w 5 l 8 nf 2}]     ;# XM1/4/5 units
set dPC [mkdev sky130_fd_pr__pfet_01v8     {w 10 l 1 nf 2}]    ;# XM6/7 units
set dIN [mkdev sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.45 nf 4}] ;# XM2/3 units
set dID [mkdev sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.45 nf 1}] ;# pair dummy
set dNC [mkdev sky130_fd_pr__nfet_01v8     {w 5 l 5 nf 2}]     ;# XM8/9 units
set dS  [mkdev sky130_fd_pr__nfet_01v8     {w 7 l 14 nf 1}]    ;# XM10/11 units and dummies
set dTD [mkdev sky130_fd_pr__pfet_01v8     {w 5 l 8 nf 1}]     ;# source dummy

# trunk channel of each routed net (L: P side, R: N side), inside out;
# the P and N nets sit at mirrored places
set TRUNKS {
  L {tail tailsrc topsrcp topp foldp sinkp OUTP INP VDD VBP}
  R {VBPC VBNC topsrcn topn foldn sinkn OUTN INN VCMFB}
}
set TOPPORTS {INP INN VBP VBPC}
set BOTPORTS {OUTP OUTN VBNC VCMFB}

# ==============================================================================
# Rows
# ==============================================================================
# unit = {def gatenet evencolumnnet oddcolumnnet}
set rowspecs {}
# NMOS sinks: 8 rows x 5 units, checkerboard of XM10 (A) and XM11 (B), dummies at the ends
set A [list $dS VCMFB sinkp foldp]
set B [list $dS VCMFB sinkn foldn]
set D [list $dS]
for {set r 0} {$r < 8} {incr r} {
  if {$r % 2 == 0} {set un [list $D $A $B $A $B $A $D]} else {set un [list $D $B $A $B $A $B $D]}
  lappend rowspecs [list nsink$r nmos $un {sinkp 0.8 sinkn 2.4 foldp 4.0 foldn 5.6} {}]
}
# NMOS cascodes XM8 (A) XM9 (B): ABBAABBA
set A [list $dNC VBNC foldp OUTP]
set B [list $dNC VBNC foldn OUTN]
lappend rowspecs [list ncas nmos [list $A $B $B $A $A $B $B $A] {foldp 0.5 foldn 1.6 OUTP 2.7 OUTN 3.8} {}]
# PMOS cascodes XM6 (A) XM7 (B), own VDD well: ABBA
set A [list $dPC VBPC topp OUTP]
set B [list $dPC VBPC topn OUTN]
lappend rowspecs [list pcas pcas [list $A $B $B $A] {topp 1.5 topn 3.5 OUTP 6.0 OUTN 8.0} {}]
# input pair XM2 (A) XM3 (B), well on tail: two rows, checkerboard, dummies at the ends
set A [list $dIN INP tail foldn]
set B [list $dIN INN tail foldp]
set D [list $dID tail tail tail]
for {set r 0} {$r < 2} {incr r} {
  set un [list $D]
  for {set k 0} {$k < 17} {incr k} {
    if {($k + $r) % 2 == 0} {lappend un $A} else {lappend un $B}
  }
  lappend un $D
  lappend rowspecs [list pair$r pair $un {tail 1.5 foldn 4.5 foldp 7.5} {INP 0.8 INN 1.6 tail 2.4}]
}
# PMOS current sources XM1 (T) XM4 (P) XM5 (N): 8 rows, P T T T N / N T T T P,
# one-finger dummies at the ends
set T [list $dT VBP tailsrc tail]
set P [list $dT VBP topsrcp topp]
set N [list $dT VBP topsrcn topn]
set D [list $dTD]
for {set r 0} {$r < 8} {incr r} {
  if {$r % 2 == 0} {set un [list $D $P $T $T $T $N $D]} else {set un [list $D $N $T $T $T $P $D]}
  lappend rowspecs [list psrc$r psrc $un {tailsrc 0.4 topsrcp 1.2 topsrcn 2.0 tail 2.8 topp 3.6 topn 4.4} {}]
}

# ==============================================================================
# Placement
# ==============================================================================
# groups from the bottom: name, well, what its tap ring is tied to
build_groups $rowspecs {nmos psub VSS pcas nwell VDD pair nwell tail psrc nwell VDD}

# ==============================================================================
# Resistors
# ==============================================================================
set rx0 [expr {$XCH + [ntrunks] * $TP + 1.0}]
resistor R1 0.35 9    [expr {-$rx0}]       bot VSS sinkp
resistor R2 0.35 9    $rx0                 bot VSS sinkn
resistor R4 0.35 36.2 [expr {-$rx0}]       top VDD topsrcp
resistor R5 0.35 36.2 $rx0                 top VDD topsrcn
resistor R3 0.35 11.1 [expr {-$rx0 - 2.0}] top VDD tailsrc

finish $TOPPORTS $BOTPORTS {VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB} [expr {$rx0 + 4.0}]
quit -noprompt
