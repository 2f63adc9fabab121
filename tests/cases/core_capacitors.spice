* core_capacitors.spice: MIM devices between the core's nets
.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM
X0 xp INP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 INP xp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 xp tp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 tp OUTN sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 xn INN sky130_fd_pr__cap_mim_m3_1 l=10 w=7
.ends
