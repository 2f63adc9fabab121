* thd.sp
*------------------------------------------------------------------------------
* thd.sp: distortion for 8 mVpp at 1 kHz
*------------------------------------------------------------------------------

*---- Include ------------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Control pins -------------------------------------------------------------
* Awake, default trim code 4
ven    ens   0     {vdd}
rens   ens   en    10k
vfs    fss   0     0
rfss   fss   fs    10k
vt0    t0s   0     0
rt0    t0s   trim0 10k
vt1    t1s   0     0
rt1    t1s   trim1 10k
vt2    t2s   0     {vdd}
rt2    t2s   trim2 10k
vt3    t3s   0     0
rt3    t3s   trim3 10k

*---- Electrodes ---------------------------------------------------------------
* 8 mVpp differential at 1 kHz, through 10 kOhm in series with 1 nF on each
* input. The 1 TOhm returns keep a DC path at the pins.
vin    vd    0     dc 0 sin(0 4m 1k)
einp   ep    0     vd 0 0.5
einn   en_   0     vd 0 -0.5
rep    ep    e1p   10k
cep    e1p   inp   1n
ren    en_   e1n   10k
cen    e1n   inn   1n
rdcp   inp   0     1e12
rdcn   inn   0     1e12

*---- Device under test --------------------------------------------------------
xdut   vdd 0 inp inn outp outn ibias en fs trim0 trim1 trim2 trim3  pocna_channel

*---- Loads, with current sense ------------------------------------------------
vsnp   outp  loadp 0
vsnn   outn  loadn 0
xclp   loadp 0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln   loadn 0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

*---- Analysis -----------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn vd vsnp#branch vsnn#branch
tran 0.25u 6m 0 0.5u
let vout = v(outp) - v(outn)
wrdata thd_tran.txt vout vd
let iload = abs(vsnp#branch)*1e6
meas tran peak_load_current_ua max iload from=2m to=6m
.endc
.end
