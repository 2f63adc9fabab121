* loop.sp
*------------------------------------------------------------------------------
* loop.sp: differential and common-mode loop gain by double injection
*------------------------------------------------------------------------------
* The loop is assembled here from the leaf cells so that a probe can sit
* between each OTA output (a) and everything it drives (b). Run it through
* loop_bench.py, which writes the wire loads beside it.

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Control levels -----------------------------------------------------------
* Awake, fast-settle open, default trim code 4
ven    en    0     {vdd}
venb   enb   0     0
vfs    fs    0     0
vfsb   fsb   0     {vdd}
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     {vdd}
vt3    trim3 0     0

*---- Electrodes ---------------------------------------------------------------
rep    0     e1p   10k
cep    e1p   inp   1n
ren    0     e1n   10k
cen    e1n   inn   1n
rdcp   inp   0     1e12
rdcn   inn   0     1e12

*---- Blocks -------------------------------------------------------------------
xbias  vdd 0 ibias en enb vcm vbp vbpc vbnc igb                    pocna_bias
xgate  vdd 0 igb vcm vpr enb fs trim0 trim1 trim2 trim3            pocna_gatebias
xota   vdd 0 xp xn ap an vbp vbpc vbnc vcmfb                       pocna_ota
xcmfb  vdd 0 bp bn vcm vbp vcmfb                                   pocna_cmfb
xcap   inp inn xp xn tp tn bp bn vcm                               pocna_caparray
xrfp   xp bn vpr fsb vcm                                           pocna_pseudores
xrfn   xn bp vpr fsb vcm                                           pocna_pseudores
xrtp   tp vcm vpr fsb vcm                                          pocna_pseudores
xrtn   tn vcm vpr fsb vcm                                          pocna_pseudores

*---- Wire loads of the drawn core ---------------------------------------------
* loop_bench.py writes each net's extracted capacitance from the run's own
* netlist of the core
.include loop_loads.spice

*---- Probes -------------------------------------------------------------------
vprp   bp    ap    dc 0 ac 0
vprn   bn    an    dc 0 ac 0
iprp   0     bp    dc 0 ac 0
iprn   0     bn    dc 0 ac 0

*---- Loads --------------------------------------------------------------------
xclp   bp    0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcln   bn    0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

*---- Analysis -----------------------------------------------------------------
* Middlebrook's double injection: Tv from a voltage injection, Ti from a
* current injection, T = (Tv Ti - 1) / (Tv + Ti + 2), once with the two
* probes in opposition (differential) and once together (common mode).
.control
set wr_singlescale
set wr_vecnames
save ap an bp bn vprp#branch vprn#branch

alter vprp ac = 1
alter vprn ac = -1
ac dec 20 0.1 1g
let dmv_a = v(ap) - v(an)
let dmv_b = v(bp) - v(bn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 20 0.1 1g
let dmi = vprp#branch - vprn#branch
alter iprp ac = 0
alter iprn ac = 0

alter vprp ac = 1
alter vprn ac = 1
ac dec 20 0.1 1g
let cmv_a = v(ap) + v(an)
let cmv_b = v(bp) + v(bn)
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = 1
ac dec 20 0.1 1g
let cmi = vprp#branch + vprn#branch

let tv_dm = -ac1.dmv_a/ac1.dmv_b
let ti_dm = ac2.dmi/(2 - ac2.dmi)
let tv_cm = -ac3.cmv_a/ac3.cmv_b
let ti_cm = ac4.cmi/(2 - ac4.cmi)
let loop_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let loop_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
wrdata loop_gain.txt loop_dm loop_cm
.endc
.end
