* wake.sp
*------------------------------------------------------------------------------
* wake.sp: wake-up of the whole channel with its sequencer
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Sequencer ----------------------------------------------------------------
* 100 kHz clock. pd is released at 105 us, on a falling edge, so en rises at
* 120 us and fast-settle opens at 200 us with settle = 8.
vclk   clks  0     pulse(0 {vddd} 0 10n 10n 4.99u 10u)
rclk   clks  clk   1k
cclk   clk   0     20f
vpd    pds   0     pwl(0 {vddd} 105u {vddd} 105.01u 0)
rpd    pds   pd    1k
cpd    pd    0     20f
vhi    hi    0     {vddd}
vlo    lo    0     0

* settle[5:0] MSB first, 8. The bridge has one threshold: a band between two
* would pass X on each edge, and 0 to X to 1 is two rising edges in Verilog.
aadc   [clk pd lo lo hi lo lo lo] [dclk dpd ds5 ds4 ds3 ds2 ds1 ds0]  tolevel
aseq   [dclk dpd ds5 ds4 ds3 ds2 ds1 ds0] [den dfs drdy]  sequencer
adac   [den dfs drdy] [en_o fs_o ready]  toanalog
.model tolevel   adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pocna_wake.vvp"]
.model toanalog  dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)

*---- Control inputs ------------------------------------------------------------
* The sequencer's outputs reach EN and FS through 1 kOhm. The post's awake
* reference run replaces the sequencer section above with fixed levels on
* en_o and fs_o, and keeps everything else of this deck.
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
* 1 mVpp differential at 1 kHz. The default phase puts a zero crossing at the
* fast-settle edge, because the input present there is frozen on C1.
.param sine_phase = -72
vin    vd    0     dc 0 ac 1 sin(0 0.5m 1k 0 0 {sine_phase})
einp   ep    0     vd 0 0.5
einn   en_   0     vd 0 -0.5
rep    ep    e1p   10k
cep    e1p   inp   1n
ren    en_   e1n   10k
cen    e1n   inn   1n
rdcp   inp   0     1e12
rdcn   inn   0     1e12

*---- Time step --------------------------------------------------------------
* Edges every 50 ns from EN's rise to just past the fast-settle edge, so that
* a ringing of the loop through the closed switches is resolved, not aliased
* by the 1 us maximum step.
vgrid  grid  0     pulse(0 1 115u 10n 10n 40n 100n 900)
rgrid  grid  0     1meg

*---- Device under test --------------------------------------------------------
xdut   vdd 0 inp inn outp outn ibias en fs trim0 trim1 trim2 trim3  pocna_channel

*---- Loads --------------------------------------------------------------------
xclp   outp  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln   outn  0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

*---- Analysis -----------------------------------------------------------------
* Icarus runs once per ngspice process, so this deck holds one analysis: the
* transient from power-down through release. Power-down has no operating
* point (the outputs and VCM float), so the idle state comes from the
* transient itself: every node starts at zero with the supplies up and pd
* high, and settles for 105 us before release. The awake operating point
* and the 1 kHz AC gain come from the post's reference run on the same die.
.control
set wr_singlescale
set wr_vecnames
save outp outn vd en fs ready
tran 0.5u 1.4m 0 1u uic
let vout = v(outp) - v(outn)
wrdata wake_tran.txt vout vd en fs ready
* same-die check, on a device outside the drawn core
let dvto = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "wake_delvto 1 $&dvto"
.endc
.end
