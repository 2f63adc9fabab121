* replica.sp
*------------------------------------------------------------------------------
* replica.sp: replica current against the pseudo-resistor it biases
*------------------------------------------------------------------------------
* One pseudo-resistor pair under pocna_gatebias at codes 0, 4 and 15: the
* replica current, VCM - VPR, the pair's small-signal resistance at 1 mHz,
* and the junction currents on A and VPR. The post forms the tracking ratio
* g Vt K / I_rep, which stays near one where the replica tracks the pair.

*---- Supplies and references --------------------------------------------------
vdd     vdd   0    {vdd}
vhost   host  0    {vdd}
igb     host  igb  100n
vcm     vcm   0    0.7
venb    enb   0    0
vfs     fs    0    0
vtrim0  trim0 0    0
vtrim1  trim1 0    0
vtrim2  trim2 0    0
vtrim3  trim3 0    0

*---- Gate bias and one pair ---------------------------------------------------
xgb    vdd 0 igb vcm vpr enb fs trim0 trim1 trim2 trim3  pocna_gatebias
va     a     0     0.7  ac 1
vb     b     0     0.7
vfsb   fsb   0     {vdd}
xpr    a b vpr fsb vcm  pocna_pseudores

* One replica unit on a copy of VPR, to read the unit's current and junction
* leakage without loading VPR. Same geometry as each of the 128 units.
evpr   vprc  0     vpr  0  1
xunit  vprc  vprc  vcm  vcm  sky130_fd_pr__pfet_g5v0d10v5 l=4 w=0.42 nf=1 ad=0.061 as=0.061 pd=0.71 ps=0.71 nrd=0 nrs=0 sa=0 sb=0 sd=0

*---- Analysis -----------------------------------------------------------------
.control
op
let vsup = v(vdd)
set vs = "$&vsup"
foreach code 0 4 15
  let b0 = $vs*($code - 2*floor($code/2))
  let b1 = $vs*(floor($code/2) - 2*floor($code/4))
  let b2 = $vs*(floor($code/4) - 2*floor($code/8))
  let b3 = $vs*floor($code/8)
  alter vtrim0 dc = $&b0
  alter vtrim1 dc = $&b1
  alter vtrim2 dc = $&b2
  alter vtrim3 dc = $&b3
  op
  let irep = @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[id]
  let vsg = v(vcm) - v(vpr)
  let ja = @m.xpr.xma.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpr.xms.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let junit = @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  echo "replica_unit_current $code $&irep"
  echo "replica_unit_junction $code $&junit"
  echo "replica_vcm_vpr $code $&vsg"
  echo "replica_a_junction $code $&ja"
  * the pair's conductance from the current in B for 1 V of AC on A
  ac lin 1 1m 1m
  let gpair = real(i(vb))
  echo "replica_pair_conductance $code $&gpair"
end
.endc
.end
