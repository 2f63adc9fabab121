v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_gatebias.sch: replica gate bias and trim DAC for the pseudo-resistors
------------------------------------------------------------------------} -40 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -415 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -390 0 0 {name=p3 lab=IGB}
C {devices/iopin.sym} 0 -365 0 0 {name=p4 lab=VCM}
C {devices/iopin.sym} 0 -340 0 0 {name=p5 lab=VPR}
C {devices/iopin.sym} 0 -315 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} 0 -290 0 0 {name=p7 lab=FS}
C {devices/iopin.sym} 0 -265 0 0 {name=p8 lab=TRIM0}
C {devices/iopin.sym} 0 -240 0 0 {name=p9 lab=TRIM1}
C {devices/iopin.sym} 0 -215 0 0 {name=p10 lab=TRIM2}
C {devices/iopin.sym} 0 -190 0 0 {name=p11 lab=TRIM3}
T {IGB mirror and binary DAC, 0.6 nA per unit} -40 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN[199:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 lab=IGB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=IGB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
T {200 units take the 100 nA of IGB} 150 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPD
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l16 lab=IGB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 lab=VSS}
T {Holds the mirror off in power-down} 150 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSU
W=0.42
L=1
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l20 lab=P}
C {devices/lab_pin.sym} -20 400 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l22 lab=NU}
C {devices/lab_pin.sym} 20 400 0 1 {name=l23 lab=VSS}
T {L = 1 keeps the open switches' leakage out of P
always-on unit, switch held closed so that
its drain sees the same VDS as the bits} 150 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MU
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l24 lab=NU}
C {devices/lab_pin.sym} -20 500 0 0 {name=l25 lab=IGB}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MS0
W=0.42
L=1
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l28 lab=P}
C {devices/lab_pin.sym} -20 640 0 0 {name=l29 lab=TRIM0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l30 lab=N0}
C {devices/lab_pin.sym} 20 640 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MB0
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 710 0 1 {name=l32 lab=N0}
C {devices/lab_pin.sym} -20 740 0 0 {name=l33 lab=IGB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 740 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l36 lab=P}
C {devices/lab_pin.sym} -20 880 0 0 {name=l37 lab=TRIM1}
C {devices/lab_pin.sym} 20 910 0 1 {name=l38 lab=N1}
C {devices/lab_pin.sym} 20 880 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MB1[1:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 950 0 1 {name=l40 lab=N1}
C {devices/lab_pin.sym} -20 980 0 0 {name=l41 lab=IGB}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 20 980 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MS2
W=0.42
L=1
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l44 lab=P}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l45 lab=TRIM2}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l46 lab=N2}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MB2[3:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l48 lab=N2}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l49 lab=IGB}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MS3
W=0.42
L=1
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l52 lab=P}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l53 lab=TRIM3}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l54 lab=N3}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l55 lab=VSS}
T {TRIM3 is the MSB} 150 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=MB3[7:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l56 lab=N3}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l57 lab=IGB}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l59 lab=VSS}
T {Scaling to the replica current, I_rep = 117 fA x (1 + code)} 860 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MD2[149:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l60 lab=P}
C {devices/lab_pin.sym} 880 0 0 0 {name=l61 lab=P}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l63 lab=VDD}
T {150 to 1 into GD} 1050 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPO
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l64 lab=GD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l65 lab=P}
C {devices/lab_pin.sym} 920 170 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MD3[33:0]
W=0.42
L=8
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l68 lab=GD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l69 lab=GN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l70 lab=VS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l71 lab=VSS}
T {34 to 1 into SC. Units match MO, drain junctions included,
so the output drain leakage cancels against the diode's.
Drains on GD, so that MGN can leave GN on its 1 pF of gates} 1050 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MO
W=0.42
L=8
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 1 {name=l72 lab=SC}
C {devices/lab_pin.sym} 880 600 0 0 {name=l73 lab=GN}
C {devices/lab_pin.sym} 920 630 0 1 {name=l74 lab=VS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l75 lab=VSS}
T {Narrow and long, so that it still controls
a few hundred fA at ff, 70 C} 1050 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MC
W=0.84
L=0.35
nf=2
mult=1
ad=0.244
pd=2.84
as=0.122
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 830 0 1 {name=l76 lab=SC}
C {devices/lab_pin.sym} 880 800 0 0 {name=l77 lab=HOLD}
C {devices/lab_pin.sym} 920 770 0 1 {name=l78 lab=RD}
C {devices/lab_pin.sym} 920 800 0 1 {name=l79 lab=VCM}
T {DAC switch, two straight fingers with RD between them, in the
well at VCM. HOLD at VDD turns the DAC path off, so the sink's
drain junction leaves RD and VPR during the hold} 1050 770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MF
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=4.58
as=1.16
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l81 lab=VPR}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l82 lab=VS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l83 lab=VSS}
T {Follower lifts VS to 0.3 V at ff, 70 C. The body effect on
MD3 and MO then keeps their zero-VGS current below the unit} 1050 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MFS[4:0]
W=1
L=2
nf=1
mult=1
ad=0.29
pd=1.58
as=0.29
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l84 lab=VS}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l85 lab=IGB}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l87 lab=VSS}
T {3 nA follower bias} 1050 1170 0 0 0.25 0.25 {}
T {Replica and hold of VCM - VPR} 1760 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=XR[127:0]
W=0.42
L=4
nf=1
mult=1
ad=0.061
pd=0.71
as=0.061
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l88 lab=RD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l89 lab=VPR}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l90 lab=VCM}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l91 lab=VCM}
T {Replica, 128 copies of MA of pocna_pseudores, in rows whose
contacted diffusions are each shared by two gates. Thick oxide
keeps the drains' leakage under 5% of the DAC current at ff, 70 C} 1950 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MRD
W=0.84
L=0.35
nf=2
mult=1
ad=0.122
pd=1.42
as=0.244
ps=2.84
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l92 lab=VPR}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l93 lab=HOLD}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l94 lab=RD}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l95 lab=VCM}
T {Opens the replica's drain from its gate while HOLD is high, so no
channel passes current between VPR and VCM. Carries no DC current,
but the DAC current while VPR slews after power-up, which a thick-oxide
device cannot pass at ss, 0 C. LVT in the well at VCM: the VPR diffusion
between the fingers has 0.58 um of field edge, about 5 fA at ff, 70 C} 1950 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CH
model=cap_mim_m3_1
W=44.5
L=44.5
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l112 lab=VPR}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l113 lab=VCM}
T {Hold capacitor, 4.0 pF. The replica's gates give VPR only 0.6 pF,
and the 30 fF of RD and the edges of HOLD would then move VCM - VPR
by 5 mV at each hold. 4.6 pF in all allows 23 fA of leakage for 5 mV in 1 s.
Bottom plate on VCM} 2900 -30 0 0 0.25 0.25 {}
T {HOLDB = NOR(ENB, FS), HOLD its inverse} 1760 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l96 lab=NA}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l97 lab=ENB}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l100 lab=HOLDB}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l101 lab=FS}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l102 lab=NA}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 850 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l104 lab=HOLDB}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l108 lab=HOLDB}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l109 lab=FS}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MI1
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l114 lab=HOLD}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l115 lab=HOLDB}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MI2
W=0.42
L=0.15
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l118 lab=HOLD}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l119 lab=HOLDB}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MGN
W=0.42
L=0.5
nf=1
mult=1
ad=0.12
pd=1.0
as=0.12
ps=1.0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l122 lab=GD}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l123 lab=HOLDB}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l124 lab=GN}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l125 lab=VSS}
T {Opens MD3's drains from GN while HOLD is high, so the DAC's
gates keep their value and MO is back once P and VS are, a few
hundred us after release instead of about 20 ms. VGS 1.6 V when
closed. GN still droops by about 80 mV in a 1 s hold at tt, and the
DAC is back 3 to 5 ms after release} 1050 1370 0 0 0.25 0.25 {}
