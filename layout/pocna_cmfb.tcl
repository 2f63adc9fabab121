# ------------------------------------------------------------------------------
# pocna_cmfb.tcl: differential-difference-pair common-mode feedback
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] devices.tcl]
open_cell pocna_cmfb

# ==============================================================================
# Floor plan
# ==============================================================================
# From the bottom: the four MIM capacitors in a common-centroid 2 x 2, the four
# series resistor chains, the NMOS diodes, the two pair wells (each tied to its
# pair's source) and the tail sources in the VDD well.

# ==============================================================================
# Devices
# ==============================================================================
set dT [mkdev sky130_fd_pr__pfet_01v8     {w 5 l 8 nf 2}]   ;# XM1, XM2
set dP [mkdev sky130_fd_pr__pfet_01v8_lvt {w 8 l 2 nf 1}]   ;# XM3..XM6 and dummies
set dN [mkdev sky130_fd_pr__nfet_01v8     {w 7 l 14 nf 1}]  ;# XM7, XM8 and dummies

# trunk channel of each routed net, inside out; P and N nets at mirrored places
set TRUNKS {
  L {sourcep tailp dump diodesrc OUTP VDD VSS VCMFB VBP}
  R {sourcen tailn dumpsrc VCM OUTN}
}
set TOPPORTS {VBP VCM}
set BOTPORTS {OUTP OUTN VCMFB}

# ==============================================================================
# Rows
# ==============================================================================
set rowspecs {}
lappend rowspecs [list nd nmos [list [list $dN VSS VSS VSS] [list $dN VCMFB diodesrc VCMFB] \
    [list $dN dump dumpsrc dump] [list $dN VSS VSS VSS]] \
    {VSS 0.6 diodesrc 1.8 dumpsrc 3.0 VCMFB 4.2 dump 5.4} {VCMFB 0.8 dump 1.6 VSS 2.4}]
lappend rowspecs [list pn pairn [list [list $dP sourcen sourcen sourcen] [list $dP OUTN sourcen dump] \
    [list $dP VCM VCMFB sourcen] [list $dP sourcen sourcen sourcen]] \
    {sourcen 1.0 dump 3.5 VCMFB 6.0} {OUTN 0.8 VCM 1.6 sourcen 2.4}]
lappend rowspecs [list pp pairp [list [list $dP sourcep sourcep sourcep] [list $dP OUTP sourcep dump] \
    [list $dP VCM VCMFB sourcep] [list $dP sourcep sourcep sourcep]] \
    {sourcep 1.0 dump 3.5 VCMFB 6.0} {OUTP 0.8 VCM 1.6 sourcep 2.4}]
lappend rowspecs [list ps psrc [list [list $dT VDD VDD VDD] [list $dT VBP tailp sourcep] \
    [list $dT VBP tailn sourcen] [list $dT VDD VDD VDD]] \
    {VDD 0.4 tailp 1.4 tailn 2.4 sourcep 3.4 sourcen 4.4} {VBP 0.8 VDD 1.6}]

# ==============================================================================
# Capacitors
# ==============================================================================
# C1, C3: OUTP; C2, C4: OUTN; top plate first.  Common centroid 2 x 2.
set cx 17.5
set cy1 23.0
set cy2 [expr {$cy1 + 30.4 + 5.0}]
mimcap 30 30 [expr {-$cx}] $cy1 -1 OUTN VCMFB 17.1       ;# C4
mimcap 30 30 $cx           $cy1 -1 OUTP VCMFB 18.3       ;# C3
mimcap 30 30 [expr {-$cx}] $cy2  1 OUTP VCMFB            ;# C1
mimcap 30 30 $cx           $cy2  1 OUTN VCMFB            ;# C2

# ==============================================================================
# Resistors
# ==============================================================================
set yr [expr {$cy2 + 18.0 + 4.0}]
set yt [reschain 25   12 -31.5 $yr  1 VDD tailp]        ;# R2 300 um
reschain         20.5 10 -13.5 $yr  1 diodesrc VSS      ;# R1 205 um
reschain         20.5 10  13.5 $yr -1 dumpsrc VSS       ;# R4 205 um
reschain         25   12  31.5 $yr -1 VDD tailn         ;# R3 300 um

# ==============================================================================
# Placement
# ==============================================================================
build_groups $rowspecs {nmos psub VSS pairn nwell sourcen pairp nwell sourcep psrc nwell VDD} \
    [expr {$yt + 1.5}] 35.0

finish $TOPPORTS $BOTPORTS {VDD VSS OUTP OUTN VCM VBP VCMFB}
quit -noprompt
