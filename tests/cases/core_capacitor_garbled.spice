* core_capacitor_garbled.spice: a MIM device with a width that is not a number
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM
X0 xp INP sky130_fd_pr__cap_mim_m3_1 l=10 w=1O
.ends
