v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_pseudores.sch: back-to-back PMOS pseudo-resistor and fast-settle switch
------------------------------------------------------------------------} -40 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 0 -415 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 0 -390 0 0 {name=p3 lab=VPR}
C {devices/iopin.sym} 0 -365 0 0 {name=p4 lab=FSB}
C {devices/iopin.sym} 0 -340 0 0 {name=p5 lab=VW}
T {Enclosed geometry (W is the mean ring perimeter 4(a + L), as Magic extracts it)
MA  ring gate around the contacted A island, a = 0.29, so A has no field edge
M   0.27 um annulus between the MA and MB rings, joined by one VPR spoke,
    3.7 um2 and no field edge (pd = ps = 0 on M)
MB  ring gate around M, B outside with 29.6 um of field edge (low impedance)
MS  LVT ring gate around a second contacted A island, B outside} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA
W=7.16
L=1.5
nf=1
mult=1
ad=0.0841
pd=0
as=1.85
ps=0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=VPR}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=M}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=VW}
T {A side of the pair, standard Vt so that it is off at VSG = 0
L = 1.5 keeps VSG at 4.6 Vt at ff, 70 C for 1 Hz} 150 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB
W=21.32
L=1.5
nf=1
mult=1
ad=8.3
pd=29.6
as=1.85
ps=0
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=VPR}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 lab=M}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 lab=VW}
T {B side, the outer ring, 3 times the width of MA
the pair is 1.39 times the resistance of MA alone} 150 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MS
W=2.56
L=0.35
nf=1
mult=1
ad=0.0841
pd=0
as=1.48
ps=6.28
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=FSB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16 lab=B}
C {devices/lab_pin.sym} 20 400 0 1 {name=l17 lab=VW}
T {Fast-settle switch, smallest enclosed LVT ring
14 kohm at ss, 0 C with FSB at VSS, off at FSB = VDD} 150 370 0 0 0.25 0.25 {}
