* ------------------------------------------------------------------------------
* pseudores_tt.sp: pseudo-resistor pair and its gate bias, typical corner
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.option gmin=1e-18

.include ../../build/xschem/pocna_pseudores.spice
.include ../../build/xschem/pocna_gatebias.spice

* ---- Supplies and references -------------------------------------------------
vdd     vdd   0    {vdd}
igb     vdd   igb  100n
vcm     vcm   0    0.7
venb    enb   0    0
vfs     fs    0    0
vtrim0  trim0 0    0
vtrim1  trim1 0    0
vtrim2  trim2 0    0
vtrim3  trim3 0    0

* ---- Gate bias and one pair --------------------------------------------------
xgb  vdd 0 igb vcm vpr enb fs trim0 trim1 trim2 trim3  pocna_gatebias

va    a    0  0.7  ac 1
vb    b    0  0.7
vfsb  fsb  0  {vdd}
xpr   a b vpr fsb vcm  pocna_pseudores

* A second pair with the 20 fF of feedback across it, for .noise: node n sees
* the pair's noise current on 20 fF, so below its corner the noise voltage of
* n is sqrt(4kT R_pair) if .noise gives the devices their channel noise.
* onoise_spectrum is already a density in V/sqrt(Hz).
xprn  n b vpr fsb vcm  pocna_pseudores
cn    n 0  20f

* One replica unit on a copy of VPR, to read the per-unit current and
* junction leakage without loading VPR.
evpr   vprc  0  vpr  0  1
xunit  vprc vprc vcm vcm  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.061 as=0.061 pd=0.71 ps=0.71

.control
set num_threads=1
let k  = 128
let vt = 8.617333e-5*(273.15 + 27)
let vsup = 1.8

* ---- Trim codes 0, 4 and 15 --------------------------------------------------
foreach code 0 4 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  alter vtrim0 dc = b0*vsup
  alter vtrim1 dc = b1*vsup
  alter vtrim2 dc = b2*vsup
  alter vtrim3 dc = b3*vsup

  op
  let irep  = k*@m.xunit.msky130_fd_pr__pfet_g5v0d10v5[id]
  let idac  = @m.xgb.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
  let vsg   = v(vcm) - v(vpr)
  let ja    = @m.xpr.xma.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xpr.xms.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let jrep  = k*@m.xunit.msky130_fd_pr__pfet_g5v0d10v5[ibd]
  let jhold = @m.xgb.xmrd.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xgb.xmrd.msky130_fd_pr__pfet_01v8_lvt[ibs]
  let jcasc = @m.xgb.xmc.msky130_fd_pr__pfet_01v8_lvt[ibs]
  let jvpr  = jrep + jhold + jcasc
  let ratio = @m.xpr.xma.msky130_fd_pr__pfet_g5v0d10v5[gds]*vt*k/irep
  echo "i_rep_code{$code}_a = $&irep"
  echo "i_dac_code{$code}_a = $&idac"
  echo "vcm_minus_vpr_code{$code}_v = $&vsg"
  echo "i_junction_a_code{$code}_a = $&ja"
  echo "i_junction_vpr_replica_code{$code}_a = $&jrep"
  echo "i_junction_vpr_hold_code{$code}_a = $&jhold"
  echo "i_junction_vpr_cascode_code{$code}_a = $&jcasc"
  echo "i_junction_vpr_code{$code}_a = $&jvpr"
  echo "replica_ratio_code{$code} = $&ratio"

  * pair resistance from the current in B for 1 V of AC on A
  ac lin 1 1m 1m
  let rpair = 1/real(i(vb))
  let fhp   = 1/(2*pi*rpair*20e-15)
  echo "r_pair_code{$code}_ohm = $&rpair"
  echo "fhp_code{$code}_hz = $&fhp"
end

* ---- Noise of the pair at code 4 against 4kT R_pair ---------------------------
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = vsup
alter vtrim3 dc = 0
ac lin 1 1m 1m
let rpair4 = 1/real(i(vb))
set rpair4 = $&rpair4
noise v(n) va lin 2 0.1 0.2
setplot previous
let sim_density = onoise_spectrum[0]
let kt4_density = sqrt(4*1.380649e-23*(273.15 + 27)*$rpair4)
let density_ratio = kt4_density/sim_density
echo "noise_density_code4_v_per_rthz = $&sim_density"
echo "kt4r_density_code4_v_per_rthz = $&kt4_density"
echo "kt4r_over_noise_code4 = $&density_ratio"

* ---- Fast-settle switch closed -----------------------------------------------
* FSB at the level that pocna_fsgate kicks it to at tt (fsgate_tt.sp)
alter vfsb dc = -0.66
op
ac lin 1 1m 1m
let ron = 1/real(i(vb))
echo "r_on_fs_ohm = $&ron"
.endc

.end
