* schematic core without wire capacitors, written for the loop bench test
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB
XM1 xp VPR m VCM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XC1 INP xp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends pocna_core
