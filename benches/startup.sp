* startup.sp
*------------------------------------------------------------------------------
* startup.sp: output common mode after a supply ramp
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Supplies and bias --------------------------------------------------------
* Both supplies ramp from zero in 20 us. The host current follows its own
* supply, and pd is released 30 us after the ramp ends.
vdd    vdd   0     pwl(0 0 20u {vdd})
vddd   vddd  0     pwl(0 0 20u {vddd})
vhost  host  0     pwl(0 0 20u {vdd})
ihost  host  ibias pwl(0 0 20u 1u)

*---- Sequencer ----------------------------------------------------------------
vclk   clks  0     pulse(0 {vddd} 0 10n 10n 4.99u 10u)
rclk   clks  clk   1k
cclk   clk   0     20f
vpd    pds   0     pwl(0 0 20u {vddd} 55u {vddd} 55.01u 0)
rpd    pds   pd    1k
cpd    pd    0     20f
vlo    lo    0     0

* settle[5:0] MSB first, 8. One threshold, so that no X reaches the clock.
aadc   [clk pd lo lo vddd lo lo lo] [dclk dpd ds5 ds4 ds3 ds2 ds1 ds0]  tolevel
aseq   [dclk dpd ds5 ds4 ds3 ds2 ds1 ds0] [den dfs drdy]  sequencer
adac   [den dfs drdy] [en_o fs_o ready]  toanalog
.model tolevel   adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pocna_wake.vvp"]
.model toanalog  dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
ren    en_o  en    1k
rfs    fs_o  fs    1k

*---- Trim ---------------------------------------------------------------------
vt0    t0s   0     0
rt0    t0s   trim0 10k
vt1    t1s   0     0
rt1    t1s   trim1 10k
vt2    t2s   0     pwl(0 0 20u {vdd})
rt2    t2s   trim2 10k
vt3    t3s   0     0
rt3    t3s   trim3 10k

*---- Electrodes ---------------------------------------------------------------
rep    0     e1p   10k
cep    e1p   inp   1n
ren_   0     e1n   10k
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
save outp outn xdut.vcm
tran 0.5u 0.6m 0 1u uic
let cm_error = abs((v(outp) + v(outn))/2 - v(xdut.vcm))*1e3
meas tran cm_error_mv find cm_error at=0.5m
.endc
.end
