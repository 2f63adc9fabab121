* amp_tt.sp
*------------------------------------------------------------------------------
* amp_tt.sp: OTA, CMFB and bias block at the typical corner
*------------------------------------------------------------------------------

*---- Models and netlists -----------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/pocna_bias.spice
.include ../../build/xschem/pocna_ota.spice
.include ../../build/xschem/pocna_cmfb.spice
.temp  27
.param vdd = 1.8

*---- Supplies and enable -----------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
ven    en     0      {vdd}
venb   enb    0      0

*---- Host bias current -------------------------------------------------------
* The host sources IBIAS from its own supply, so i(vdd) holds only the channel.
vhost  host   0      {vdd}
ibias  host   ibias  1u

*---- Bias and gate-bias load -------------------------------------------------
xbias  vdd vss ibias en enb vcm vbp vbpc vbnc igb  pocna_bias
xgb    igb igb vss vss  sky130_fd_pr__nfet_01v8  W=1 L=4 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- Device under test -------------------------------------------------------
* VCMFB passes through a loop-gain probe between the CMFB and the sink gates.
xota   vdd vss inp inn outp outn vbp vbpc vbnc vcmfb_o  pocna_ota
xcmfb  vdd vss outp outn vcm vbp vcmfb_c               pocna_cmfb
vcmret vcmfb_c  vcmj     dc 0 ac 0
vcmfwd vcmj     vcmfb_o  dc 0
icminj 0        vcmj     dc 0 ac 0

*---- Loads -------------------------------------------------------------------
cloadp outp   0      2.5p
cloadn outn   0      2.5p

*---- Inputs ------------------------------------------------------------------
* Each input is VCM plus half the drive, less half the output difference
* through efb and a lowpass near 1e-10 Hz. The loop is closed at DC only, so
* the AC analyses see the open-loop OTA. The swing sweep sets efb to 1/150.
vdm    dm     0      dc 0 ac 1
efb    fbx    0      outp outn  1
rfb    fbx    fb     1
cfb    fb     0      1e9
einp   inp    xp     dm   0     0.5
expfb  xp     xpc    fb   0    -0.5
expcm  xpc    0      vcm  0     1
einn   inn    xn     dm   0    -0.5
exnfb  xn     xnc    fb   0     0.5
exncm  xnc    0      vcm  0     1

*---- Analysis ----------------------------------------------------------------
.control
set num_threads = 1
save vdd dm outp outn inp inn vcm vcmfb_c vcmfb_o ibias i(vdd) i(vcmret) i(vcmfwd)
+    @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]

* operating point
op
set vsup = "$&v(vdd)"
let idd_ua      = -i(vdd)*1e6
let vcm_v       = v(vcm)
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let gm_in_us    = @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
print idd_ua vcm_v cm_error_mv gm_in_us

* open-loop differential gain, loaded
ac dec 20 0.1 1g
let adm   = v(outp, outn)/v(dm)
let admag = abs(adm)
let addb  = db(adm)
let adph  = 180/pi*cph(adm)
meas ac a0_db        find addb  at   = 1
meas ac ugf_hz                  when admag = 1
meas ac fc_dm_hz                when admag = 150
meas ac phase_dm_deg find adph  when admag = 150
meas ac phase_fs_deg find adph  when admag = 1
let pm_dm_deg = 180 + phase_dm_deg - 360*floor((phase_dm_deg + 180)/360)
let pm_fs_deg = 180 + phase_fs_deg - 360*floor((phase_fs_deg + 180)/360)
print pm_dm_deg pm_fs_deg

* common-mode loop gain, voltage then current injection at VCMFB
alter @vdm[acmag]    = 0
alter @vcmret[acmag] = 1
ac dec 20 1 1g
let tv = -v(vcmfb_c)/v(vcmfb_o)
alter @vcmret[acmag] = 0
alter @icminj[acmag] = 1
ac dec 20 1 1g
let ti     = -i(vcmret)/i(vcmfwd)
let tcm    = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tcmmag = abs(tcm)
let tcmph  = 180/pi*cph(tcm)
meas ac fc_cm_hz                when tcmmag = 1
meas ac phase_cm_deg find tcmph when tcmmag = 1
let pm_cm_deg = 180 + phase_cm_deg - 360*floor((phase_cm_deg + 180)/360)
print pm_cm_deg
alter @icminj[acmag] = 0
alter @vdm[acmag]    = 1

* input-referred noise
* Points 20 and 60 of this sweep fall on 10 Hz and 1 kHz. The noise vectors
* appear only while every vector is saved.
save all
noise v(outp, outn) vdm dec 20 1 10k
let ota_noise_uvrms = inoise_total*1e6
print ota_noise_uvrms
setplot previous
let noise_10hz_nv = inoise_spectrum[20]*1e9
let noise_1khz_nv = inoise_spectrum[60]*1e9
print noise_10hz_nv noise_1khz_nv

* output swing, closed loop at 1/150 through the DC path
save vdd outp outn inp inn
alter efb gain = 0.00667
dc vdm -4m 4m 0.05m
let vod    = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn))/2
let ainc   = db(abs(deriv(vod)/deriv(v(inp) - v(inn))))
meas dc swing_gain_hi_db find ainc    when vod = 0.5
meas dc swing_gain_lo_db find ainc    when vod = -0.5
meas dc swing_outp_max_v find v(outp) when vod = 0.5
meas dc swing_outp_min_v find v(outp) when vod = -0.5
meas dc swing_cm_v       find vcmout  when vod = 0.5
let swing_cm_shift_mv = (swing_cm_v - op1.vcm_v)*1e3
print swing_cm_shift_mv
alter efb gain = 1

* power-down
save vdd ibias i(vdd)
alter ven  dc = 0
alter venb dc = $vsup
op
let idd_pd_na  = -i(vdd)*1e9
let ibias_pd_v = v(ibias)
print idd_pd_na ibias_pd_v
.endc

.end
