* settling.sp
*------------------------------------------------------------------------------
* settling.sp: VCM, VCM - VPR and the output through power-down
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Timing -------------------------------------------------------------------
* The hold runs start awake and power down at tpd. The cold start begins from
* every node at zero with EN low, as after power-up, and releases at 105 us.
.param sleep = 10m
.param tpd   = 200u
.param en0   = {vdd}
.param fs0   = 0
.param trel  = {tpd + sleep}

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Control pins -------------------------------------------------------------
* The sequencer's timing: FS is high whenever EN is low, and falls 80 us after
* EN rises.
ven    ens   0     pwl(0 {en0} {tpd} {en0} {tpd+10n} 0 {trel} 0 {trel+10n} {vdd})
rens   ens   en    1k
vfs    fss   0     pwl(0 {fs0} {tpd} {fs0} {tpd+10n} {vdd} {trel+80u} {vdd} {trel+80.01u} 0)
rfss   fss   fs    1k

*---- Trim ---------------------------------------------------------------------
vt0    t0s   0     0
rt0    t0s   trim0 10k
vt1    t1s   0     0
rt1    t1s   trim1 10k
vt2    t2s   0     {vdd}
rt2    t2s   trim2 10k
vt3    t3s   0     0
rt3    t3s   trim3 10k

*---- Electrodes ---------------------------------------------------------------
* The 1 s run carries 1 mVpp at 1 kHz from release, with a zero crossing at
* the fast-settle edge 80 us later, as in the wake bench. The DC value is the
* source's value before release, so the operating point sees no step.
.param sine_amp   = 0
.param sine_phase = -28.8
vin    vsig  0     dc {sine_amp*sin(sine_phase*3.14159265/180)} ac 1
+                  sin(0 {sine_amp} 1k {trel} 0 {sine_phase})
einp   ep    0     vsig 0 0.5
einn   en_   0     vsig 0 -0.5
rep    ep    e1p   10k
cep    e1p   inp   1n
ren    en_   e1n   10k
cen    e1n   inn   1n
rdcp   inp   0     1e12
rdcn   inn   0     1e12

*---- Time step --------------------------------------------------------------
* Edges every 5 us for 2.1 ms from just before release. They hold the step
* near 1 us there while the sleep runs at a 5 ms maximum, because a coarse
* step after release misplaces VCM - VPR by about 0.4 mV.
vgrid  grid  0     pulse(0 1 {trel-20u} 1u 1u 1u 5u 420)
rgrid  grid  0     1meg

*---- Device under test --------------------------------------------------------
xdut   vdd 0 inp inn outp outn ibias en fs trim0 trim1 trim2 trim3  pocna_channel

*---- Loads --------------------------------------------------------------------
xclp   outp  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln   outn  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

*---- Analysis -----------------------------------------------------------------
* n Vt of the pseudo-resistor devices comes from the awake VCM - VPR at codes
* 4 and 5, whose replica currents are in the ratio 5 to 6. The post scales the
* awake fHP from the AC sweep by exp(dV / n Vt).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* awake operating point, default code and code 5
op
let vd_awake = v(xdut.vcm) - v(xdut.vpr)
let vcm_awake = v(xdut.vcm)
let vod_awake = v(outp) - v(outn)
let vcm_diode = @m.xdut.xbias.xm16.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)
set supply = "$&supply"
echo "settling_vd_awake $&vd_awake"
echo "settling_vcm_awake $&vcm_awake"
echo "settling_vod_awake $&vod_awake"
echo "settling_vcm_diode $&vcm_diode"
alter vt0 dc = $supply
op
let vd_code5 = v(xdut.vcm) - v(xdut.vpr)
echo "settling_vd_code5 $&vd_code5"
alter vt0 dc = 0

* awake response for fHP
op
ac dec 20 0.05 1k
let gain = v(outp) - v(outn)
wrdata settling_ac.txt gain
ac lin 1 1k 1k
let gain_1k = db(v(outp) - v(outn))
echo "settling_ac_gain_db $&gain_1k"

* hold runs, 10 ms and 1 s of power-down
save xdut.vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[id]
save outp outn vsig ibias
tran 1u 15.2m 0 50u
let vd = v(xdut.vcm) - v(xdut.vpr)
let vcm = v(xdut.vcm)
let imrd = @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[id]
let vout = v(outp) - v(outn)
let vinput = v(vsig)
let vpin = v(ibias)
wrdata settling_10ms.txt vd vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn imrd vout vinput vpin
rusage trantime

alterparam sleep = 1
alterparam sine_amp = 0.5m
reset
save xdut.vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[id]
save outp outn vsig ibias
tran 10u 1.0052 0 5m
let vd = v(xdut.vcm) - v(xdut.vpr)
let vcm = v(xdut.vcm)
let imrd = @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[id]
let vout = v(outp) - v(outn)
let vinput = v(vsig)
let vpin = v(ibias)
wrdata settling_1s.txt vd vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn imrd vout vinput vpin
rusage trantime

* cold start
alterparam sleep = 104u
alterparam sine_amp = 0
alterparam tpd = 1u
alterparam en0 = 0
alterparam fs0 = $supply
reset
save xdut.vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn
tran 10u 5 0 10m uic
let vd = v(xdut.vcm) - v(xdut.vpr)
wrdata settling_cold.txt vd xdut.vcm xdut.vpr xdut.xgate.rd xdut.xgate.gn
rusage trantime
.endc
.end
