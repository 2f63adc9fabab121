* extracted core with an unreadable capacitor value, written for the loop bench test
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB
Cw0 xp VSS 1x0f
.ends pocna_core
