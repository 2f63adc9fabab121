* ------------------------------------------------------------------------------
* fsgate_tt.sp: fast-settle gate driver over the longest hold
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param vcm = 0.7
.option gmin=1e-18

.include ../../build/xschem/pocna_fsgate.spice
.include ../../build/xschem/pocna_pseudores.spice

* ---- Supplies and controls ---------------------------------------------------
* Power-down until 10 us, then EN rises with FS high and the switches close.
* FS falls 630 us later, the hold of settle = 63.
vdd   vdd  0  {vdd}
vfs   fs   0  pwl(0 {vdd} 640u {vdd} 640.01u 0)
ven   en   0  pwl(0 0 10u 0 10.01u {vdd})
vcm   vcm  0  {vcm}
vpr   vpr  0  {vcm - 0.1}

* ---- Device under test ---------------------------------------------------------
xdut  vdd 0 fs en fsb  pocna_fsgate

* ---- Four pseudo-resistors on FSB ----------------------------------------------
* X floats on the 3.2 pF it sees in the channel and starts at 0, so it shows
* the settling through the switch and, once FSB rises, the charge the switch
* leaves on X.
cx    x    0  3.2p
xrx   x    vcm  vpr fsb vcm  pocna_pseudores
xrxn  vcm  vcm  vpr fsb vcm  pocna_pseudores
xrtp  vcm  vcm  vpr fsb vcm  pocna_pseudores
xrtn  vcm  vcm  vpr fsb vcm  pocna_pseudores

* A fifth pair, off FSB, with 1 mV across it: its gate is set to the kicked
* level after the transient for the switch's on-conductance.
va    a    0  {vcm + 1m}
vgon  gon  0  {vdd}
xron  a    vcm  vpr gon vcm  pocna_pseudores

* FSB's wire in the drawn core, from its extraction (65.5 fF to VSS, 3.2 fF to
* VCM, 2 fF to the signal nets)
cwire fsb  0  71f

.control
set num_threads=1
save fsb x vdd#branch va#branch xdut.plate
tran 10n 700u 0 20n uic

* ---- Levels --------------------------------------------------------------------
meas tran fsb_idle_v      find v(fsb) at=9.9u
meas tran t_kick          when v(xdut.plate)=0.9 fall=1
let kick_delay = t_kick - 10u
let t_before = t_kick - 30n
let t_after  = t_kick + 5u
meas tran fsb_prekick_v   find v(fsb) at=t_before
meas tran fsb_kick_v      find v(fsb) at=t_after
meas tran fsb_hold_end_v  find v(fsb) at=639.99u
meas tran fsb_max_v       max  v(fsb) from=640u to=700u
meas tran fsb_open_v      find v(fsb) at=660u
let droop = fsb_hold_end_v - fsb_kick_v
echo "kick_delay_s = $&kick_delay"
echo "fsb_droop_v = $&droop"

* ---- Switch closed and open ----------------------------------------------------
meas tran x_closed    find v(x) at=639.99u
meas tran x_open      find v(x) at=660u
let q_inject = 3.2p*(x_open - x_closed)
echo "q_inject_x_c = $&q_inject"

* ---- Supply at rest ------------------------------------------------------------
meas tran idd_pd      avg i(vdd) from=5u to=9.9u
meas tran idd_awake   avg i(vdd) from=680u to=700u
let idd_pd_a    = -idd_pd
let idd_awake_a = -idd_awake
echo "idd_power_down_a = $&idd_pd_a"
echo "idd_awake_a = $&idd_awake_a"

* ---- On-conductance at the kicked level ----------------------------------------
let level = fsb_kick_v
alter vgon dc = $&level
op
let g_on = -i(va)/1m
let ron_c = 3.2p/g_on
echo "g_on_kick_s = $&g_on"
echo "ron_c_s = $&ron_c"
.endc

.end
