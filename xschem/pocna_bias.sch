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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l12 lab=IBIAS}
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
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l16 lab=IBIAS}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M3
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
C {devices/lab_pin.sym} 1220 290 0 1 {name=l73 lab=IBIAS}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l75 lab=VSS}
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
C {devices/lab_pin.sym} 680 -40 0 0 {name=l25 lab=IBIAS}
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
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l35 lab=IBIAS}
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
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l55 lab=IBIAS}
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
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l62 lab=vcmgen}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l64 lab=VSS}
T {0.70 V at 0.41 uA} 2830 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 160 0 0 {name=M22
W=2
L=0.35
nf=2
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
C {devices/lab_pin.sym} 2720 190 0 1 {name=l65 lab=vcmgen}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l66 lab=ENB}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l68 lab=VCM}
T {Holds VCM while EN is low.
LVT for 0.7 V of drive, well at VCM} 2830 135 0 0 0.2 0.2 {}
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
N 2720 -410 2720 -240 {lab=vcmgen}
N 2720 -240 2720 -70 {lab=vcmgen}
C {devices/lab_pin.sym} 2720 -240 0 0 {name=l58 lab=vcmgen}
T {Power-down} 1100 200 0 0 0.4 0.4 {}
