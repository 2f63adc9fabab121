v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_bias.sch: bias currents, cascode gates and VCM
------------------------------------------------------------------------} -40 -760 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -615 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -590 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 0 -565 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 0 -540 0 0 {name=p5 lab=ENB}
C {devices/iopin.sym} 0 -515 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} 0 -490 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} 0 -465 0 0 {name=p8 lab=VBPC}
C {devices/iopin.sym} 0 -440 0 0 {name=p9 lab=VBNC}
C {devices/iopin.sym} 0 -415 0 0 {name=p10 lab=IGB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M1
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=ibin}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l12 lab=ibin}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l14 lab=VSS}
T {1 uA from the pin, two units} 430 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M2
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=ibin}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l16 lab=ibin}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l73 lab=IBIAS}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l75 lab=VCM}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l76 lab=VSS}
T {Takes the host current while EN is low} 1330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=M4
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l25 lab=ibin}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l27 lab=VSS}
T {0.5 uA, one unit} 830 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=M5
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l24 lab=VDD}
T {OTA tail unit} 830 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -440 0 0 {name=R1
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l21 lab=VSS}
T {300 kOhm, 0.15 V} 850 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=M6
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l35 lab=ibin}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l37 lab=VSS}
T {Half unit} 1330 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=M7
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l29 lab=VBPC}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l31 lab=VDD}
T {Triode, stands for a top source and its resistor} 1330 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=M8
W=0.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l33 lab=VBPC}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l34 lab=VDD}
T {Cascode copy, sets the top VSD near 0.2 V} 1330 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=M9
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l55 lab=ibin}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l57 lab=VSS}
T {Half unit} 2330 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -440 0 0 {name=M10
W=5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l52 lab=VBP2}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l54 lab=VDD}
T {Undegenerated reference for VBNC, VCM and IGB} 2330 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -440 0 0 {name=M11
W=5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l39 lab=VBP2}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l41 lab=VDD}
T {Copy of M10} 1830 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 0 {name=M12
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l43 lab=VBNC}
C {devices/lab_pin.sym} 1720 -240 0 1 {name=l44 lab=VSS}
T {NMOS cascode copy, fold node near 0.23 V} 1830 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=M13
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l46 lab=VBNC}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l47 lab=VSS}
T {Triode pair, stands for a sink and its resistor} 1830 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=M14
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l48 lab=VBNC}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -440 0 0 {name=M15
W=10
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -440 0 0 {name=l59 lab=VBP2}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2720 -440 0 1 {name=l61 lab=VDD}
T {Twice M10} 2830 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -40 0 0 {name=M16
W=1
L=6.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l62 lab=VCM}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l64 lab=VSS}
T {0.70 V at 0.43 uA} 2830 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=M22
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l93 lab=IBIAS}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l94 lab=ENB}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l95 lab=ibin}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l96 lab=IBIAS}
T {Passes the host current to the mirror while EN is high.
LVT, so the pin sits just above the diodes} 430 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M23
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l97 lab=ibin}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l100 lab=VSS}
T {Parks the mirror gates at VSS} 1330 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=M25
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l101 lab=VCM}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l102 lab=ENB}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l103 lab=vcmkeep}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l104 lab=VSS}
T {Joins M24 to M16 while EN is low} 2830 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 360 0 0 {name=M24
W=1.25
L=6.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l105 lab=vcmkeep}
C {devices/lab_pin.sym} 2680 360 0 0 {name=l106 lab=VCM}
C {devices/lab_pin.sym} 2720 390 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2720 360 0 1 {name=l108 lab=VSS}
T {Takes the host current with M16
at M16's awake density} 2830 335 0 0 0.2 0.2 {}
T {VCM in power-down} 2600 560 0 0 0.4 0.4 {}
T {The host keeps IBIAS flowing while EN is low. M22 and M23 take it off the
mirror, so every NMOS mirror output stays off, and M3 steers it into VCM,
where M25 joins M24 to M16. The pair carries it at M16's awake current
density, so VCM holds its awake value at every corner and the keeper draws
no supply current.

  M16 awake, 0.43 uA at tt        0.40 uA at ss_cold, 0.46 uA at ff_hot
  W24 = W16 (IBIAS / I16 - 1)     1 um x (1 uA / 0.43 uA - 1) = 1.33 um
  W24 drawn                       1.25 um
  Density to VCM                  about 1 mV per percent at tt

W24 is drawn narrower than calculated because the narrow M16 has the higher
threshold, and 1.33 um left VCM 3.6 mV low at tt. The ratio I16 / IBIAS
moves by 6 % from tt to ss_cold and to ff_hot, which leaves about 4.5 mV
either way.

A few nA from VDD into a scaled diode was the other choice, and it fails.
Nothing sets a nA current in power-down but leakage or a self-biased cell,
and either spreads by 10 times or more from ss_cold to ff_hot and over 1.62
to 1.98 V. A diode at fixed size then moves by n Vt ln 10, about 80 mV at
27 C and 90 mV at 70 C, against the 50 mV that VCM may move.

A leak on VCM moves it by I / gm, 0.1 mV per nA through the pair's 9 uS.
VCM's own leakage is of the order of pA at ff_hot (with no keeper it falls
by 0.6 V in 1 s on a few pF), and the two n+ diffusions that the keeper adds
on VCM (M3 and M25, 0.12 um2 and 1.42 um each) leak about 26 fA each there.
Against the keeper's 1 uA that is a margin of 10 to the fourth or more.} 2600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -440 0 0 {name=M17
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l69 lab=IGB}
C {devices/lab_pin.sym} 3180 -440 0 0 {name=l70 lab=VBP2}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 3220 -440 0 1 {name=l72 lab=VDD}
T {100 nA to the gate bias} 3330 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 320 0 0 {name=M18
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l77 lab=VBP}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l80 lab=VDD}
T {M18 to M20 park the PMOS gates at VDD} 1830 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 480 0 0 {name=M19
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l81 lab=VBPC}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=M20
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l85 lab=VBP2}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=M21
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l89 lab=VBNC}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l90 lab=ENB}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l92 lab=VSS}
T {Parks VBNC at VSS} 2330 295 0 0 0.2 0.2 {}
T {Input mirror and VBP} 300 -560 0 0 0.4 0.4 {}
N 720 -410 720 -340 {lab=vbpsrc}
N 720 -340 720 -270 {lab=vbpsrc}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l19 lab=vbpsrc}
N 720 -210 720 -140 {lab=VBP}
N 720 -140 720 -70 {lab=VBP}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l22 lab=VBP}
T {Cascode gates} 1100 -560 0 0 0.4 0.4 {}
N 1220 -410 1220 -340 {lab=vbpcsrc}
N 1220 -340 1220 -270 {lab=vbpcsrc}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l28 lab=vbpcsrc}
N 1220 -210 1220 -140 {lab=VBPC}
N 1220 -140 1220 -70 {lab=VBPC}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l32 lab=VBPC}
N 1720 -410 1720 -340 {lab=VBNC}
N 1720 -340 1720 -270 {lab=VBNC}
C {devices/lab_pin.sym} 1720 -340 0 0 {name=l38 lab=VBNC}
N 1720 -210 1720 -140 {lab=vbncmid}
N 1720 -140 1720 -70 {lab=vbncmid}
C {devices/lab_pin.sym} 1720 -140 0 0 {name=l42 lab=vbncmid}
N 1720 -10 1720 60 {lab=vbnclow}
N 1720 60 1720 130 {lab=vbnclow}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l45 lab=vbnclow}
T {Reference, VCM and gate-bias current} 2200 -560 0 0 0.4 0.4 {}
N 2220 -410 2220 -240 {lab=VBP2}
N 2220 -240 2220 -70 {lab=VBP2}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l51 lab=VBP2}
N 2720 -410 2720 -240 {lab=VCM}
N 2720 -240 2720 -70 {lab=VCM}
C {devices/lab_pin.sym} 2720 -240 0 0 {name=l58 lab=VCM}
T {Power-down} 1100 200 0 0 0.4 0.4 {}
