v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_ota.sch: fully differential folded-cascode OTA
------------------------------------------------------------------------} -40 -760 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -615 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -590 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 0 -565 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} 0 -540 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 -515 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -490 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} 0 -465 0 0 {name=p8 lab=VBPC}
C {devices/iopin.sym} 0 -440 0 0 {name=p9 lab=VBNC}
C {devices/iopin.sym} 0 -415 0 0 {name=p10 lab=VCMFB}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -440 0 0 {name=R3
L=7.3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l13 lab=VSS}
T {8.7 kOhm, 0.16 V at 18 uA} 750 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=M1
W=360
L=8
nf=72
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
C {devices/lab_pin.sym} 580 -280 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l15 lab=VDD}
T {18 uA, eighteen top sources wide at equal L} 730 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=M2
W=900
L=0.45
nf=90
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
C {devices/lab_pin.sym} 420 -50 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=M3
W=900
L=0.45
nf=90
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
C {devices/lab_pin.sym} 820 -50 0 1 {name=l20 lab=foldp}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l21 lab=INN}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -440 0 0 {name=R4[3:0]
L=36.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l24 lab=VDD,rtp[2:0]}
C {devices/lab_pin.sym} 1300 -440 0 0 {name=l25 lab=VSS}
T {Four units of 37.5 kOhm in series, 0.15 V at 1 uA} 1450 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -440 0 0 {name=R5[3:0]
L=36.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l41 lab=VDD,rtn[2:0]}
C {devices/lab_pin.sym} 1900 -440 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=M4
W=20
L=8
nf=4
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
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l28 lab=VDD}
T {1 uA, L of the tail so that W sets 18 : 1} 1430 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -280 0 0 {name=M5
W=20
L=8
nf=4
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
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=M6
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l31 lab=VDD}
T {Wide for low VSG at ss, 1.62 V} 1430 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -120 0 0 {name=M7
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l47 lab=VBPC}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=M8
W=80
L=5
nf=16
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
C {devices/lab_pin.sym} 1280 40 0 0 {name=l33 lab=VBNC}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l34 lab=VSS}
T {Twice the width at 1 uA for its flicker, which reaches
the output through the fold node. L = 10 cost 6 degrees
of common-mode margin} 1430 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 40 0 0 {name=M9
W=80
L=5
nf=16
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
C {devices/lab_pin.sym} 1880 40 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 1920 40 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M10
W=140
L=14
nf=20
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
C {devices/lab_pin.sym} 1280 200 0 0 {name=l36 lab=VCMFB}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l37 lab=VSS}
T {10 uA, 1960 um2 against flicker noise,
seven-micron fingers as the CMFB diode} 1430 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M11
W=140
L=14
nf=20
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
C {devices/lab_pin.sym} 1880 200 0 0 {name=l53 lab=VCMFB}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 360 0 0 {name=R1
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l39 lab=VSS}
T {10.4 kOhm, 0.10 V, cuts the sink noise current
2.8 times and leaves the fold node near 0.31 V} 1450 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 360 0 0 {name=R2
L=9
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l56 lab=VSS}
T {Input pair and tail} 300 -560 0 0 0.4 0.4 {}
N 620 -410 620 -360 {lab=tailsrc}
N 620 -360 620 -310 {lab=tailsrc}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l11 lab=tailsrc}
N 620 -250 620 -210 {lab=tail}
N 620 -210 620 -160 {lab=tail}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l16 lab=tail}
N 420 -160 620 -160 {lab=tail}
N 620 -160 820 -160 {lab=tail}
N 420 -160 420 -110 {lab=tail}
N 820 -160 820 -110 {lab=tail}
T {M2, M3  9 uA each in weak inversion, gm 216 uS and 0.64 pF of gate at tt.
        The output branches need only nA of slew, so the tail takes 18 of
        the 20 uA and the sink and top noise fall as 1/gm1^2.
        W = 900 at L = 0.45: the flicker falls with area, but the gate adds
        to (C1 + C2 + Cin)/C1, so L = 0.9 or W = 1200 read higher at ff_hot
        with the well on the tail. L = 0.45 for the fold node resistance.
        Well at VDD, not at the tail: the reverse-biased well cuts the gate
        capacitance by a quarter and raises gm by 4 % at tt and 11 % at
        ff_hot (0.84 pF and 207 uS at tt with the well on the tail). The tail
        then sits at 1.18 V at ss, 1.62 V, 0 C, which leaves M1 0.28 V} 380 0 0 0 0.2 0.2 {}
T {Top sources, cascodes and folded sinks} 1200 -560 0 0 0.4 0.4 {}
T {P side, the N side mirrors it} 1200 -520 0 0 0.2 0.2 {}
N 1320 -360 1320 -310 {lab=topsrcp}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l23 lab=topsrcp}
N 1320 -250 1320 -200 {lab=topp}
N 1320 -200 1320 -150 {lab=topp}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l26 lab=topp}
N 1320 -90 1320 -40 {lab=OUTP}
N 1320 -40 1320 10 {lab=OUTP}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l29 lab=OUTP}
N 1320 70 1320 120 {lab=foldp}
N 1320 120 1320 170 {lab=foldp}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l32 lab=foldp}
N 1320 230 1320 280 {lab=sinkp}
N 1320 280 1320 330 {lab=sinkp}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l35 lab=sinkp}
N 1920 -360 1920 -310 {lab=topsrcn}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l40 lab=topsrcn}
N 1920 -250 1920 -200 {lab=topn}
N 1920 -200 1920 -150 {lab=topn}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l43 lab=topn}
N 1920 -90 1920 -40 {lab=OUTN}
N 1920 -40 1920 10 {lab=OUTN}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l46 lab=OUTN}
N 1920 70 1920 120 {lab=foldn}
N 1920 120 1920 170 {lab=foldn}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l49 lab=foldn}
N 1920 230 1920 280 {lab=sinkn}
N 1920 280 1920 330 {lab=sinkn}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l52 lab=sinkn}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l57 lab=rtp[2:0],topsrcp}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l58 lab=rtn[2:0],topsrcn}
