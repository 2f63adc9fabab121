* duty.sp
*------------------------------------------------------------------------------
* duty.sp: VCM - VPR over 25 sleep and wake cycles
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Timing -------------------------------------------------------------------
* The run starts awake and pd first rises at tpd. Every cycle is sleep_ms
* with pd high and awake_ms with pd low, and the run ends with the 25th
* awake time.
.param sleep_ms = 2
.param awake_ms = 2
.param sleep    = {sleep_ms * 1m}
.param awake    = {awake_ms * 1m}
.param tpd      = 200u
.param period   = {sleep + awake}
.param tstop    = {tpd + 25 * period}

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Sequencer ----------------------------------------------------------------
vpd    pds   0     pulse(0 {vddd} {tpd} 10n 10n {sleep} {period})
rpd    pds   pd    1k
cpd    pd    0     20f
vhi    hi    0     {vddd}
vlo    lo    0     0

* The clock runs at 100 kHz from 20 us before each release for 2.1 ms and at
* 10 Hz otherwise. The sequencer's state is fixed outside that window, and
* the copy of the clock on node clk holds the time step near 1 us after each
* release, because a coarse step there misplaces VCM - VPR. d_cosim warns of
* an event in the past where each window opens. pd is high there, so the
* sequencer is in reset and the late edge changes nothing.
vwin   wins  0     pulse(0 {vddd} {tpd + sleep - 20u} 10n 10n 2.1m {period})
rwin   wins  win   1k
aosc   win   dclk  clock
aclk   [dclk] [clk]  toclock
rclk   clk   0     1meg

* The sequencer has no state before its first pd pulse, so the override
* keeps EN high and FS low until just after pd first rises. The transient
* then starts from the awake operating point.
vinit  inits 0     pwl(0 {vddd} {tpd + 1u} {vddd} {tpd + 1.01u} 0)
rinit  inits init  1k

* settle[5:0] MSB first, 8, as in the wake bench
aadc   [pd init lo lo hi lo lo lo] [dpd dinit ds5 ds4 ds3 ds2 ds1 ds0]  tolevel
aseq   [dclk dpd ds5 ds4 ds3 ds2 ds1 ds0] [den dfs drdy]  sequencer
aen    [den dinit] denx  either
afs    [dfs ~dinit] dfsx both
adac   [denx dfsx drdy] [en_o fs_o ready]  toanalog
.model tolevel   adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model clock     d_osc(cntl_array=[0 {vddd}] freq_array=[10 100k] duty_cycle=0.5 init_phase=0
+                      rise_delay=1n fall_delay=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pocna_wake.vvp"]
.model either    d_or(rise_delay=1n fall_delay=1n)
.model both      d_and(rise_delay=1n fall_delay=1n)
.model toanalog  dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
.model toclock   dac_bridge(out_low=0 out_high={vddd} t_rise=1u t_fall=1u)

*---- Control inputs ------------------------------------------------------------
rens   en_o  en    1k
rfss   fs_o  fs    1k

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
vin    vd    0     dc 0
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
* Icarus runs once per ngspice process, so the deck holds the one transient,
* and its stop time follows the params through .tran.
.tran 1u {tstop} 0 50u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.vcm xdut.vpr pd en fs
run
let vd = v(xdut.vcm) - v(xdut.vpr)
wrdata duty_tran.txt vd pd en fs
rusage trantime
.endc
.end
