v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_cmfb.sch: differential-difference common-mode feedback
------------------------------------------------------------------------} -40 -760 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -615 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -590 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 0 -565 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 0 -540 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} 0 -515 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} 0 -490 0 0 {name=p7 lab=VCMFB}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -440 0 0 {name=R2
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 500 -440 0 0 {name=l10 lab=VSS}
T {300 kOhm, 0.15 V, as the OTA sources} 650 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -440 0 0 {name=R3
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1300 -440 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=M1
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
C {devices/lab_pin.sym} 480 -280 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l12 lab=VDD}
T {0.5 uA per pair, OTA tail unit} 630 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=M2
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
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=M3
W=8
L=2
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
C {devices/lab_pin.sym} 280 -80 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l15 lab=sourcep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -80 0 0 {name=M4
W=8
L=2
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
C {devices/lab_pin.sym} 680 -80 0 0 {name=l16 lab=VCM}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l17 lab=sourcep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=M5
W=8
L=2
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
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l24 lab=dump}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l26 lab=sourcen}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -80 0 0 {name=M6
W=8
L=2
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
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l27 lab=VCMFB}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l28 lab=VCM}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l29 lab=sourcen}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M7
W=7
L=14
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
C {devices/lab_pin.sym} 680 200 0 0 {name=l38 lab=VCMFB}
C {devices/lab_pin.sym} 720 200 0 1 {name=l39 lab=VSS}
T {One twentieth of an OTA sink} 830 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 380 0 0 {name=R1
L=205
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 720 410 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 700 380 0 0 {name=l41 lab=VSS}
T {205 kOhm, 0.10 V as the sink resistors} 850 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8
W=7
L=14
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
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 lab=dump}
C {devices/lab_pin.sym} 320 200 0 1 {name=l33 lab=VSS}
T {Holds the unused drains
at the diode voltage, so
both halves see one VSD} 430 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 380 0 0 {name=R4
L=205
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 300 380 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C1
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 260 0 0 {name=C2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 260 0 0 {name=C3
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 260 0 0 {name=C4
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
T {Pairs against VCM and diodes} 200 -560 0 0 0.4 0.4 {}
N 520 -410 520 -360 {lab=tailp}
N 520 -360 520 -310 {lab=tailp}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l8 lab=tailp}
N 520 -250 520 -210 {lab=sourcep}
N 520 -210 520 -160 {lab=sourcep}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l13 lab=sourcep}
N 320 -160 520 -160 {lab=sourcep}
N 520 -160 720 -160 {lab=sourcep}
N 320 -160 320 -110 {lab=sourcep}
N 720 -160 720 -110 {lab=sourcep}
N 1320 -410 1320 -360 {lab=tailn}
N 1320 -360 1320 -310 {lab=tailn}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l18 lab=tailn}
N 1320 -250 1320 -210 {lab=sourcen}
N 1320 -210 1320 -160 {lab=sourcen}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l23 lab=sourcen}
N 1120 -160 1320 -160 {lab=sourcen}
N 1320 -160 1520 -160 {lab=sourcen}
N 1120 -160 1120 -110 {lab=sourcen}
N 1520 -160 1520 -110 {lab=sourcen}
T {M3 to M6  0.25 uA each, weak inversion} 360 0 0 0 0.2 0.2 {}
N 320 -50 320 60 {lab=dump}
N 320 60 320 170 {lab=dump}
C {devices/lab_pin.sym} 320 60 0 0 {name=l30 lab=dump}
N 320 230 320 290 {lab=dumpsrc}
N 320 290 320 350 {lab=dumpsrc}
C {devices/lab_pin.sym} 320 290 0 0 {name=l31 lab=dumpsrc}
N 720 -50 720 60 {lab=VCMFB}
N 720 60 720 170 {lab=VCMFB}
C {devices/lab_pin.sym} 720 60 0 0 {name=l36 lab=VCMFB}
N 720 230 720 290 {lab=diodesrc}
N 720 290 720 350 {lab=diodesrc}
C {devices/lab_pin.sym} 720 290 0 0 {name=l37 lab=diodesrc}
T {Compensation} 1140 100 0 0 0.4 0.4 {}
N 1200 230 1400 230 {lab=OUTP}
N 1200 290 1400 290 {lab=VCMFB}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l43 lab=VCMFB}
N 1650 230 1850 230 {lab=OUTN}
N 1650 290 1850 290 {lab=VCMFB}
C {devices/lab_pin.sym} 1650 230 0 0 {name=l44 lab=OUTN}
C {devices/lab_pin.sym} 1650 290 0 0 {name=l45 lab=VCMFB}
T {3.6 pF per side, carries the output common mode
past the pole of the 10 pF sink gates} 1140 340 0 0 0.2 0.2 {}
