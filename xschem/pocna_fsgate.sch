v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pocna_fsgate.sch: fast-settle gate driver, kicked below VSS
------------------------------------------------------------------------} -40 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -415 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -390 0 0 {name=p3 lab=FS}
C {devices/iopin.sym} 0 -365 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 0 -340 0 0 {name=p5 lab=FSB}
T {FSB is the gate of the four thick-oxide switches. It sits at VDD (open) unless FS
and EN are both high, and is then kicked below VSS by CK. Every diffusion on FSB
is p+ in an n-well at VDD, and every gate on it is thick oxide, because FSB goes
to -0.9 V and an n+ junction there would forward-bias to the substrate.} 600 -460 0 0 0.3 0.3 {}
T {Close = FS and EN} -40 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=CLOSEB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=FS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {L = 0.5 in the logic keeps its leakage to a few pA at ff_hot} 150 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MGP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=CLOSEB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGN1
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=CLOSEB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=FS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=STACK}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGN2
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=STACK}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MCP
W=0.84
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l17 lab=CLOSE}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=CLOSEB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCN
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 lab=CLOSE}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=CLOSEB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {Kick delay} 900 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 0 0 0 {name=MDP
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 960 30 0 1 {name=l25 lab=RAMP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 lab=CLOSEB}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 960 0 0 1 {name=l28 lab=VDD}
T {0.42/20 thick, starved: RAMP crosses VDD/2 1.3 us after close at ss_cold,
0.4 us at ff_hot, while MPD pulls FSB down to its |Vt|} 1090 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MDN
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
C {devices/lab_pin.sym} 960 170 0 1 {name=l29 lab=RAMP}
C {devices/lab_pin.sym} 920 200 0 0 {name=l30 lab=CLOSEB}
C {devices/lab_pin.sym} 960 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 960 200 0 1 {name=l32 lab=VSS}
T {Resets RAMP within ns, so that the plate rises with FS} 1090 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=CD
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 370 0 1 {name=l33 lab=RAMP}
C {devices/lab_pin.sym} 960 430 0 1 {name=l34 lab=VSS}
T {200 fF for the delay} 1060 370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 600 0 0 {name=MEP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 630 0 1 {name=l35 lab=SHARPB}
C {devices/lab_pin.sym} 920 600 0 0 {name=l36 lab=RAMP}
C {devices/lab_pin.sym} 960 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 960 600 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MEN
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
C {devices/lab_pin.sym} 960 770 0 1 {name=l39 lab=SHARPB}
C {devices/lab_pin.sym} 920 800 0 0 {name=l40 lab=RAMP}
C {devices/lab_pin.sym} 960 830 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 960 800 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MFP
W=0.84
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
C {devices/lab_pin.sym} 960 1030 0 1 {name=l43 lab=SHARP}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l44 lab=SHARPB}
C {devices/lab_pin.sym} 960 970 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 1200 0 0 {name=MFN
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
C {devices/lab_pin.sym} 960 1170 0 1 {name=l47 lab=SHARP}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l48 lab=SHARPB}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 1400 0 0 {name=MKP
W=2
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
C {devices/lab_pin.sym} 960 1430 0 1 {name=l51 lab=PLATE}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l52 lab=SHARP}
C {devices/lab_pin.sym} 960 1370 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 960 1400 0 1 {name=l54 lab=VDD}
T {Drives CK's bottom plate in a few ns} 1090 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1600 0 0 {name=MKN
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
C {devices/lab_pin.sym} 960 1570 0 1 {name=l55 lab=PLATE}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l56 lab=SHARP}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l58 lab=VSS}
T {Switch gate} 1900 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 0 0 0 {name=MPU
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l59 lab=FSB}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l60 lab=CLOSE}
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l62 lab=VDD}
T {0.42/1 thick: sees VDD + 0.9 V across it while FSB is kicked,
and L = 1 holds its leakage into FSB under 1 pA at ff_hot} 2090 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 200 0 0 {name=MPD
W=4.2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l64 lab=CLOSEB}
C {devices/lab_pin.sym} 1960 170 0 1 {name=l65 lab=FSB}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l66 lab=VDD}
T {4.2/0.5 thick, well at VDD: takes FSB to 1.0 V (ss_cold) within the delay.
Once FSB is below VSS, VSS is its source and VSG = 0, so it turns itself off} 2090 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 400 0 0 {name=CK
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 370 0 1 {name=l67 lab=FSB}
C {devices/lab_pin.sym} 1960 430 0 1 {name=l68 lab=PLATE}
T {800 fF, 10 times FSB's other capacitance (about 80 fF with the core's wire).
Top plate on FSB, because the bottom plate has the substrate capacitance} 2060 370 0 0 0.25 0.25 {}
T {Kick, by hand
C_K = 20 x 20 um x 2.0 fF/um2 = 800 fF (712 fF at cap low)
C_P = 71 fF of drawn wire + 4 switch gates + MPU and MPD drains = 80 fF
k = C_K / (C_K + C_P) = 0.91 (0.90 at cap low)
Before the kick MPD leaves FSB at its |Vt| with VDD - FSB of body bias,
about 1.0 V at ss_cold and 0.9 V at ff_hot.
FSB = V0 - k VDD = 1.0 - 0.91 x 1.62 = -0.47 V at ss_cold,
0.9 - 0.90 x 1.98 = -0.88 V at ff_hot.
The switch 0.42/0.5 then conducts 3.5 uS at ss_cold, X at 0.6 V,
so R_on x 3.2 pF = 0.9 us against the 80 us hold.
Droop: MPU and MPD are off with VSG = 0 and leak under 1 pA at ff_hot,
1 pA x 630 us / 0.9 pF = 0.7 mV over the longest hold.} 1900 1000 0 0 0.3 0.3 {}
T {Opening: PLATE rises with CLOSE, so FSB is kicked back up
to about VCM while MPU takes it to VDD} 1900 800 0 0 0.25 0.25 {}
