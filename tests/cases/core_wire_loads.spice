* extracted core with five wire capacitors, written for the loop bench test
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB
XM1 xp VPR m VCM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
Cw0 xp VSS 100f
Cw1 INP xp 2e-14
Cw2 OUTN xp 3e-16
Cw3 OUTP VSS 1.5e-13
Cw4 tn VCM 40f
.ends pocna_core
