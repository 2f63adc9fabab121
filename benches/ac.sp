* ac.sp
*------------------------------------------------------------------------------
* ac.sp: channel gain at 1 kHz and upper corner
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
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
* 10 kOhm in series with 1 nF on each input. The 1 TOhm returns keep a DC
* path at the pins and add a pole at 0.16 mHz.
vin    vd    0     dc 0 ac 1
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

*---- Loads --------------------------------------------------------------------
xclp   outp  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln   outn  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

*---- Analysis -----------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn
op
ac dec 40 0.01 10meg
let gain = v(outp) - v(outn)
wrdata ac_response.txt gain
.endc
.end
