v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_caparray.sch: T-feedback MIM capacitors of both sides
------------------------------------------------------------------------} -40 -760 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 0 -615 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 0 -590 0 0 {name=p3 lab=XP}
C {devices/iopin.sym} 0 -565 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} 0 -540 0 0 {name=p5 lab=TP}
C {devices/iopin.sym} 0 -515 0 0 {name=p6 lab=TN}
C {devices/iopin.sym} 0 -490 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} 0 -465 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} 0 -440 0 0 {name=p9 lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1P[23:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l10 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C2P[2:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -140 0 0 {name=C3P[2:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l13 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -140 0 0 {name=C4P[16:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l14 lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C1N[23:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 130 0 1 {name=l15 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2N[2:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 260 0 0 {name=C3N[2:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l18 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C4N[16:1]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l19 lab=VCM}
T {Every symbol is a bus of unit cap_mim_m3_1 capacitors, W = L = 6.92 um.
(W + 0.15 um) squared at 2 fF/um2 gives 0.1 pF per unit.
Top plates (c0) on X and T, so the bottom-plate parasitic lands
on the inputs, the outputs and VCM.} 300 -640 0 0 0.2 0.2 {}
T {Each side is fed back from the opposite output, so the channel
is non-inverting from INP - INN to OUTP - OUTN.} 300 -520 0 0 0.2 0.2 {}
T {Side P, driven from INP and fed back from OUTN} 200 -420 0 0 0.4 0.4 {}
N 300 -330 700 -330 {lab=XP}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l11 lab=XP}
N 700 -270 700 -220 {lab=TP}
N 700 -220 1100 -220 {lab=TP}
N 1100 -220 1500 -220 {lab=TP}
N 1100 -220 1100 -170 {lab=TP}
N 1500 -220 1500 -170 {lab=TP}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l12 lab=TP}
T {C1  23 units, 2.3 pF input coupling} 440 -310 0 0 0.2 0.2 {}
T {C2  2 units, 0.2 pF} 840 -310 0 0 0.2 0.2 {}
T {C3  2 units, 0.2 pF} 1240 -150 0 0 0.2 0.2 {}
T {C4  16 units, 1.6 pF. With C2 and C3 the T
feeds back as 20 fF, a gain of 115} 1640 -150 0 0 0.2 0.2 {}
T {Side N, driven from INN and fed back from OUTP} 200 -20 0 0 0.4 0.4 {}
N 300 70 700 70 {lab=XN}
C {devices/lab_pin.sym} 700 70 0 1 {name=l16 lab=XN}
N 700 130 700 180 {lab=TN}
N 700 180 1100 180 {lab=TN}
N 1100 180 1500 180 {lab=TN}
N 1100 180 1100 230 {lab=TN}
N 1500 180 1500 230 {lab=TN}
C {devices/lab_pin.sym} 700 180 0 0 {name=l17 lab=TN}
