* trim.sp
*------------------------------------------------------------------------------
* trim.sp: fHP over the 16 trim codes, noise at the chosen one
*------------------------------------------------------------------------------

*---- Include -----------------------------------------------------------------
.include ../spice/pocna_core.spice
.include ../spice/pocna_channel.spice

*---- Supplies and bias --------------------------------------------------------
vdd    vdd   0     {vdd}
vhost  host  0     {vdd}
ihost  host  ibias 1u

*---- Control pins -------------------------------------------------------------
* Awake; the scan below sets the trim code
ven    ens   0     {vdd}
rens   ens   en    10k
vfs    fss   0     0
rfss   fss   fs    10k
vt0    t0s   0     0
rt0    t0s   trim0 10k
vt1    t1s   0     0
rt1    t1s   trim1 10k
vt2    t2s   0     0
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
* Every code is simulated on the same die: alter changes the trim sources
* without a reset, so no mismatch is drawn again between codes.
* Without a starting point for the DAC diode, ngspice's op at code 0 and
* ss_cold stops on a false solution with VPR at VCM and the DAC branch out of
* balance by 20 pA. The post checks the balance at every code.
.nodeset v(xdut.xgate.p)={vdd - 0.6}

.control
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set vsup = "$&supply"
* Control variables, not vectors, because destroy removes every plot
set best_distance = 1e9
set best_code = -1

*---- Trim sweep -----------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = $vsup*($code - 2*floor($code/2))
  let level1 = $vsup*(floor($code/2) - 2*floor($code/4))
  let level2 = $vsup*(floor($code/4) - 2*floor($code/8))
  let level3 = $vsup*floor($code/8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op

  * Gate bias: VCM - VPR, the DAC current, and the junctions on VPR and RD other
  * than the 128 replica drains, which the show lines give one unit of
  let vsg = v(xdut.vcm) - v(xdut.vpr)
  let idac = @m.xdut.xgate.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
  let jvpr = @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xdut.xgate.xmrd.msky130_fd_pr__pfet_01v8_lvt[ibs] + @m.xdut.xgate.xmc.msky130_fd_pr__pfet_01v8_lvt[ibs]
  echo "trim_vcm_vpr $code $&vsg"
  echo "trim_idac $code $&idac"
  * XMC is fully on, so SC is near VPR, and the drain junctions of the
  * sink XMO and of XMC on SC take part in the DAC current as well
  let isink = @m.xdut.xgate.xmo.msky130_fd_pr__nfet_01v8[id]
  let jsc = @m.xdut.xgate.xmo.msky130_fd_pr__nfet_01v8[ibd]
  let jmc = @m.xdut.xgate.xmc.msky130_fd_pr__pfet_01v8_lvt[ibd]
  echo "trim_jmc $code $&jmc"
  echo "trim_isink $code $&isink"
  echo "trim_jsc $code $&jsc"
  let iscaler = @m.xdut.xgate.xmpo.msky130_fd_pr__pfet_01v8[id]
  echo "trim_iscaler $code $&iscaler"
  echo "trim_jvpr $code $&jvpr"
  echo "trim_replica_unit_begin $code"
  show m.xdut.xgate.xxr[0].msky130_fd_pr__pfet_g5v0d10v5 : ibd
  echo "trim_replica_unit_end $code"
  * One die over all codes: a mismatch shift in the bias block must not move
  let dvto = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[delvto]
  echo "trim_delvto $code $&dvto"

  ac dec 20 0.001 1k
  let gain = v(outp) - v(outn)
  wrdata trim_ac_{$code}.txt gain

  * The code for the noise run: fHP nearest 1 Hz on a log scale. The post
  * measures every code again and fails if it would choose another.
  let gain_db = db(gain)
  meas ac peak_db max gain_db
  let edge_db = peak_db - 3.0103
  meas ac fhp_code when gain_db=$&edge_db rise=1
  let distance = abs(log10(fhp_code))
  if $&distance < $best_distance
    set best_distance = "$&distance"
    set best_code = $code
  end
  destroy all
end

*---- Noise at the chosen code ---------------------------------------------------
let code = $best_code
let level0 = $vsup*(code - 2*floor(code/2))
let level1 = $vsup*(floor(code/2) - 2*floor(code/4))
let level2 = $vsup*(floor(code/4) - 2*floor(code/8))
let level3 = $vsup*floor(code/8)
alter vt0 dc = $&level0
alter vt1 dc = $&level1
alter vt2 dc = $&level2
alter vt3 dc = $&level3
op
echo "trim_noise_code $&code"
* Operating point of the nodes whose junctions the post estimates
let vxp = v(xdut.xcore.xp)
let vxn = v(xdut.xcore.xn)
let vcm = v(xdut.vcm)
echo "trim_v_xp $&vxp"
echo "trim_v_xn $&vxn"
echo "trim_v_vcm $&vcm"
let vxo = v(xdut.xcore.xp) - v(outn)
echo "trim_vxp_out $&vxo"

noise v(outp,outn) vin dec 20 1 10k 1
echo "trim_noise $&inoise_total"
print all > trim_noise.txt
.endc
.end
