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
T {Drawn geometry, straight gates only (W, L and junctions as drawn)
MB, MA, MS  one straight thick-oxide stripe: B contact, MB, M contacted and unwired,
            MA, A contact shared by MA and MS, MS, B contact
On the shared A diffusion (0.42 x 0.29 um) each device gets half the
area and pd = W + 0.29 um, so X has 0.58 um of field edge in all} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MA
W=0.42
L=4
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.0609
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=VPR}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=M}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=VW}
T {Thick oxide, because its field edge leaks 130 times less than
pfet_01v8 at 70 C. L = 4 keeps VSG near 0.1 V at ff, 70 C for 1 Hz} 150 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MB
W=0.42
L=4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.0609
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=VPR}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 lab=M}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 lab=VW}
T {B side, the mirror of MA} 150 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MS
W=0.42
L=0.5
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=FSB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16 lab=B}
C {devices/lab_pin.sym} 20 400 0 1 {name=l17 lab=VW}
T {0.42/0.5 thick, in MA's stripe and sharing X's diffusion, because a thin-oxide
drain on X leaks 0.2 pS at 70 C. pocna_fsgate kicks FSB below VSS to close it
(3.5 uS at ss_cold, X at 0.6 V) and holds FSB at VDD, 0.9 V or more above VCM,
when open} 150 370 0 0 0.25 0.25 {}
