* supply.sp
*------------------------------------------------------------------------------
* supply.sp: active and power-down supply current
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Control pins -------------------------------------------------------------
* Awake first, then powered down at 300 us
ven    ens   0     pwl(0 {vdd} 300u {vdd} 300.01u 0)
rens   ens   en    10k
vfs    fss   0     pwl(0 0 300u 0 300.01u {vdd})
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
* The awake current is averaged after the operating point has settled, and
* the power-down current after the bias nodes have discharged.
.control
save vdd#branch ibias
tran 0.1u 1m 0 1u
let idd = -vdd#branch
meas tran idd_active avg idd from=200u to=300u
meas tran idd_pd avg idd from=900u to=1m
meas tran v_ibias_pd_v avg v(ibias) from=900u to=1m
let idd_active_ua = idd_active*1e6
let idd_pd_na = idd_pd*1e9
print idd_active_ua idd_pd_na
.endc
.end
