* pocna_channel.spice
*------------------------------------------------------------------------------
* pocna_channel.spice: one Pocna channel with bias and gate-bias
*------------------------------------------------------------------------------

.subckt pocna_channel VDD VSS INP INN OUTP OUTN IBIAS EN FS TRIM0 TRIM1 TRIM2 TRIM3

*---- Control inputs -----------------------------------------------------------
* Long channels keep the power-down leakage of the four inverters low.
xenp   ENB  EN   VDD VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xenn   ENB  EN   VSS VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xeip   ENI  ENB  VDD VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xein   ENI  ENB  VSS VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xfsp   FSN  FS   VDD VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xfsn   FSN  FS   VSS VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xfip   FSI  FSN  VDD VDD  sky130_fd_pr__pfet_01v8 l=0.5 w=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1
xfin   FSI  FSN  VSS VSS  sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 nf=1

*---- Fast-settle switch gate --------------------------------------------------
* FSB is high with the switches open and is kicked below VSS while FS and EN
* are both high, so in power-down the switches stay open.
xfsg   VDD VSS FS EN FSB                                     pocna_fsgate

*---- Bias and gate bias -------------------------------------------------------
xbias  VDD VSS IBIAS ENI ENB VCM VBP VBPC VBNC IGB            pocna_bias
xgate  VDD VSS IGB VCM VPR ENB FSI TRIM0 TRIM1 TRIM2 TRIM3    pocna_gatebias

*---- Core ---------------------------------------------------------------------
xcore  VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB    pocna_core

.ends pocna_channel
