===================
Pocna design notes
===================

1 Failures met during design
============================

Each design failure met on the way is kept here with its cause and its fix.
The run that showed it is named where one was kept.

Amplifier (pocna_ota, pocna_cmfb, pocna_bias)
---------------------------------------------

Block runs are ``benches/blocks/amp_tt.sp`` at tt unless a corner is named.

* **Input gm short of the budget.** The LVT input pair at 6 uA reaches a
  gm/ID of about 23 /V in weak inversion, so gm stops near 138 uS however
  wide it is drawn. Cause: the budget's gm assumed a higher gm/ID than the
  device gives. Fix: the noise budget was redone with 138 uS, and the input
  length was set to 0.45 um to keep the open-loop gain at 74.8 dB.
* **Mirrors off ratio.** Mirrors built from devices of different widths did
  not copy in the ratio of their widths, because the kit bins its models by
  width. Fix: every mirror is made of identical unit instances, PMOS at
  W = 7 um or more.
* **CMFB pair off balance.** The two halves of the CMFB pair ran at different
  VSD, which moved the output common mode. Fix: a diode-connected dump device
  evens the drain voltages.
* **Common-mode loop margin.** The common-mode phase margin was 44 degrees.
  Fix: a 3.6 pF MIM capacitor from each output to VCMFB raised it to 62
  degrees, with fLP still near 22 kHz.
* **Sink flicker noise.** The NMOS folded sinks dominated the flicker noise.
  Fix: 10.4 kOhm source degeneration and W/L = 100/10.
* **Top-source noise.** The PMOS top sources added noise through the shared
  bias line. Fix: 0.15 V of source degeneration, and a separate reference,
  VBP2, for VCM, VBNC and IGB.
* **Gain lost at low output.** The output cascode left the low output device
  in triode. Fix: the fold node sits at 0.23 V and the NMOS cascode is
  40/5.
* **Model error at ss.** At ss the kit's model of an NMOS of W = 0.42 um and
  L = 20 um stops the run with a negative channel-length-modulation
  parameter. Fix: W = 0.5 um.
* **CMFB range.** The CMFB loses grip beyond about 0.25 V of differential
  swing on each side, with a 19 mV shift of the common mode at ss. The
  8 mVpp input of the thd bench (0.46 V differential) stays inside it.
* **Noise estimate over the limit.** With the pseudo-resistor channel noise
  that .noise leaves out added to it, the noise estimate at ff_hot was
  7.04 uV against 7 uV (trim bench, signoff run of signoff/pocna.toml). The
  flicker noise of the NMOS sinks was 17 % of the .noise power there. Fix:
  the sinks, and with them the CMFB diode and dump units, went from W/L =
  100/10 to 140/14, twice the area at the same W/L and current. The estimate
  at ff_hot fell to 6.86 uV (``signoff sim signoff/pocna.toml trim --corner
  ff_hot``, schematic).
* **Pole pair in the right half plane.** The larger sink gates, 10 pF on
  VCMFB, cut the common-mode phase margin at ss_cold from 62.6 to 54.5
  degrees. Raising the CMFB capacitors to 5.2 pF per side moved a pole pair
  of the common-mode loop gain near 2 kHz into the right half plane. The
  phase rose to +237 degrees at the crossing, and the phase-margin code
  reported 417 degrees, which passed the row. Fix: the capacitors stay at
  3.6 pF per side, and phase_margin now refuses a phase above zero at the
  crossing, with a test on such a loop gain.
* **Output slew in the plan.** The plan's slew requirement for the output
  branch (R5) is 3.6 nA for 8 mVpp at 1 kHz into 2.5 pF, not 3.6 uA: the
  1000-fold slip is noted in the review table. The output branches were
  later cut from 4 uA to 1 uA, so that the tail takes 18 of the 20 uA.

The OTA variants below were run with the trim bench at ff_hot and the loop
bench at ss_cold on the schematic core, in scratch configurations that were
not kept. Each figure is .noise alone (OTA and electrodes), against 5.00 uV
for the first build's OTA.

* **Longer input devices read noisier.** Doubling the pair's length to
  0.9 um for less flicker gave 4.95 uV against 4.50 uV at 0.45 um, and
  1000/0.6 gave 4.67 uV, because the larger gate adds to the
  (C1 + C2 + Cin)/C1 gain of the OTA's noise more than the flicker falls.
  900/0.45 gave 4.45 uV, 1200/0.45 4.51 uV and 900/0.35 4.44 uV with
  0.2 dB less gain. Fix: W = 900, L = 0.45.
* **Narrow sink fingers moved the output common mode.** Sinks of 100/20 in
  5 um fingers put X 32 mV below OUT, and fHP at the chosen code rose from
  1.0 to 1.2 Hz, because the CMFB diode's 7 um finger no longer copied the
  sink. Longer sinks of 140/20 with the diode at L = 20 kept the balance
  and cut 0.45 uV^2, but the common-mode phase margin fell to 44.4 degrees.
  Fix: the sinks stay at 140/14.
* **More sink degeneration lost the common-mode loop.** Doubling R1 and R2
  and lifting VBNC by one more triode device cut .noise to 4.28 uV, but X
  sat 60 mV from OUT because the CMFB diode's resistor no longer matched.
  With that resistor doubled too, the common-mode loop gain had its phase
  rise to +230 degrees at the crossing, a right-half-plane pole pair. The
  same happened with 1.4 times the CMFB capacitors. Fix: none of these were
  kept.
* **Shorter output branches cost common-mode margin.** Output branches of
  2 uA and 1 uA gave a common-mode phase margin of 53.7 and 51.3 degrees at
  ss_cold. NMOS cascodes of 80/10 for their flicker took .noise at ff_hot
  from 4.48 to 4.43 uV and the margin to 49.1 degrees, 40/10 to 45.4
  degrees. Fix: 1 uA branches and 80/10 cascodes.
* **The loop through the closed switches rang.** With the new OTA and the
  thick-oxide switches, the wake bench at ss_cold read a baseline of
  23.3 mV against 0.09 mV before. A run with a 50 ns maximum step showed a
  differential oscillation of 170 mVpp at about 0.8 MHz through the whole
  hold, which the bench's 1 us step had aliased. Cause: closed switches put
  the OTA in a loop of feedback factor near 1 behind the switch's R_on and
  the 3.3 pF on X (280 kOhm at ss_cold, a pole near 0.17 MHz), and the
  loop crossed over near 1.5 MHz with the fold node's pole lower than
  before. The same wake run with the first build's OTA read 0.009 mV. Fix:
  pocna_fsgate shorts the outputs through about 3 kOhm while the switches
  are closed, which takes the differential loop gain to about 0.3. The wake
  bench now forces 50 ns steps from EN's rise to the fast-settle edge and
  prints hold_ripple_mv; the baseline at ss_cold is 0.06 mV.
* **The output short stored no offset.** With the outputs shorted, X and OUT
  sat at one voltage at the fast-settle edge, so the OTA's offset was never
  stored on C1 and came out 115 times larger after release. A 1 mV offset
  at the OTA's input gave a baseline of 133 mV at tt, and the wake bench over
  6 mismatch samples read up to 191 mV at tt and 112 mV at ss_cold (design
  review, section 5). Fix: the short is removed. With the 80/5 cascodes the
  loop through the closed switches is damped: on the extracted core at
  ss_cold a 50 mV step on X rings at 13 mV 20 us after EN rises and falls
  with a time constant of about 6 us, so a hold of 80 us leaves 25 uV, and
  the 1 mV offset now gives a baseline of 0.98 mV (scratch decks of one
  channel in ngspice, not committed). A hold of 40 us at ss_cold still
  leaves 5.1 mV.
* **Noise at ff_hot with the array's own C1.** The trim bench referred the
  junction and pseudo-resistor terms to the input through C1 = 2.3 pF, but
  the extracted array's C1 is 1.99 pF at ff_hot, the kit's low MIM corner.
  The pseudo-resistor term goes as 1/C1 and the junction term as 1/C1^2, so
  the estimate there read 6.86 uV where it is 7.20 uV (``signoff sim`` of
  the trim bench at ff_hot, extracted core, 2026-12-25). Counting the tee
  pair and the junctions on T as well gives 7.22 uV, and 7.10 uV at ff,
  1.62 V, 70 C. Cause: at 70 C with C1 low, the feedback pair's channel
  noise alone is 5.2 uV when fHP is held near 1 Hz, which leaves 4.7 uV for
  the OTA, the electrodes and the junctions on X, and they summed 5.0 uV.
  Fix: the bench reads C1, C2, C3 and C4 of the simulated array at the
  corner, and the input pair's well is tied to VDD in place of the tail. The
  reverse-biased well takes the pair's gate capacitance at ff_hot from
  0.87 to 0.61 pF and its gm from 181 to 201 uS, so the OTA's noise gain
  (C1 + C2 + Cin)/C1 falls from about 1.56 to 1.44 and .noise on the
  extracted core from 4.53 to 3.92 uV. The estimate at ff_hot is then 6.85
  uV and at ff, 1.62 V, 6.79 uV. The tail rises to 1.18 V at ss_cold, which
  leaves the tail source 0.28 V against 0.10 V of VDSsat.
* **Sink degeneration again.** Two further attempts at the sinks' noise,
  both on the schematic with the pair's well at VDD, were left out. R1 and
  R2 1.4 times longer alone put the output common mode 30 mV above VCM at
  ff_hot, because the CMFB diode's resistor no longer matched, and fHP at
  code 0 rose from 0.18 to 0.50 Hz. With the CMFB's R1 and R4 1.4 times
  longer as well, .noise at ff_hot fell from 3.86 to 3.77 uV, but the loop
  bench found right-half-plane poles in the common-mode loop at tt and
  ss_cold, as with the doubled resistors before.

Pseudo-resistors and gate bias (pocna_pseudores, pocna_gatebias)
----------------------------------------------------------------

* **THD of the feedback pseudo-resistor.** The thd bench gave 7.55 % at tt,
  9.93 % at ss_cold and 5.05 % at ff_hot (schematic, ``signoff sim`` of the
  thd bench at each corner) for 8 mVpp at 1 kHz, against the 1 % stretch
  row. Cause: the gates of the pseudo-resistor between OUT and X sit at the
  fixed VPR, so the output swing of about 0.23 V on each side adds directly
  to the VSG of the device whose source is at OUT. Its current grows as
  exp(VSG / n Vt), to about 6 pA at the peaks against 29 pA through the
  20 fF of feedback, and distorts the feedback. At code 0, where the devices
  conduct least, THD falls to 1.23 % at tt, which confirms the cause.
  Splitting the device into a series stack with its gates still at VPR would
  not help much, since the outer device keeps most of the VSG swing. The fix
  would be a gate that follows its source (capacitively coupled or driven by
  a follower), a change of the architecture that needs its own review. The
  row is a stretch row and stays unmet, with these figures.

Benches
-------

* **Trim search on different dies.** A trim loop that changes the code with
  alterparam and reset could draw new mismatch at every code. Fix: the trim
  bench drives TRIM[3:0] from sources stepped with alter, and its post fails
  if an input device's threshold differs between codes.
* **ngspice control language.** A ``save`` list made the later ``noise``
  analysis fail, and a ``while`` loop with a vector counter could not build
  file names. Fix: the trim bench saves everything and loops with
  ``foreach``, writing ``trim_ac_{$code}.txt``.
* **Duplicate instance names.** The wake bench had two resistors named
  ``ren`` (electrode and EN input); ngspice kept one silently. Fix: the EN
  and FS input resistors are ``rens`` and ``rfss``.
* **A figure printed twice.** The supply bench printed each current twice
  under one name, once from ``meas`` and once from ``echo``. Fix: the
  measures carry their own names and the bench prints each figure once.
* **Icarus runs once in an ngspice process.** The wake deck first ran an
  operating point, an AC run and the transient in one process. Every analysis
  sets the d_cosim instance up again, and libvvp refuses a second run ("This
  VVP simulation has already run and can not be reused"), so the later
  analyses saw a sequencer with no ports, and one of seven runs hung in the
  co-simulation's thread hand-over. Fix: the wake deck holds the transient
  alone. Its post runs the awake reference (operating point and 1 kHz AC) on
  the same deck with the sequencer replaced by fixed levels, and fails unless
  both runs give the input pair the same threshold shifts.
* **Two rising edges per clock.** The wake run first showed EN one clock
  early and FS after four clocks instead of eight. Cause: the adc_bridge had
  a band between in_low and in_high in which it passes X, and Verilog takes
  both 0 to X and X to 1 as rising edges. Found by printing the sequencer's
  inputs from a copy of the RTL in co-simulation. Fix: one threshold at half
  of VDDD in the wake and startup benches.
* **Pseudo-resistor noise missing from .noise.** The trim bench's .noise
  gave the feedback pseudo-resistors 0.03 % of the channel noise at tt,
  against the 4.5 uV that 4kT/R on the 20 fF feedback gives by hand (design
  review R2). One pair of pseudo-resistor devices at code 4 with 20 fF
  across it gave 5.39 uV/sqrt(Hz) at 0.1 Hz from .noise, against
  358 uV/sqrt(Hz) from 4kT R for the pair's 7.75 TOhm, 66 times less
  (schematic, ``make blocks``, ``benches/blocks/pseudores_tt.sp`` at tt).
  Cause: as run here, ngspice's .noise with the kit's BSIM4 model gives
  these devices, far below threshold at zero VDS, much less channel noise
  than 4kT times their conductance; the cause inside the model was not
  traced. Fix: the trim post adds the channel noise 4kT G of each
  pseudo-resistor from the operating point, referred to the input, and
  prints it as noise_pr_channel_uvrms with the total noise_estimated_uvrms.
  At ff_hot that total was 7.04 uV against the 7 uV of the noise row
  (schematic, signoff run of signoff/pocna.toml on 2026-12-24), which led
  to the larger sinks of the amplifier section.
* **Trim search out of memory.** Thirteen trim runs at once (signoff run
  starts the corners and mismatch samples side by side) took about 4 GB
  each, since every code kept its AC and noise plots, and the kernel stopped
  some of them. Fix: the trim deck writes each code's figures and then
  frees its plots with ``destroy all``, which holds one run near 0.9 GB.
* **False operating point of the gate bias.** After the sink change above,
  the trim bench gave 146 Hz at code 0 and ss_cold, where 0.17 Hz was
  expected. ngspice's op had stopped on a point that is no solution: VPR at
  VCM, the DAC diode P at VDD while 0.53 nA flowed into it, and 20 pA in the
  DAC cascode against 5e-20 A in its sink. A lower abstol did not change it
  and more gmin steps made code 4 fail as well. Fix: the trim deck gives P
  a nodeset at VDD - 0.6 V, and the post fails unless the cascode and sink
  of the DAC branch carry the same current at every code. Code 0 at ss_cold
  then gives 0.175 Hz (``signoff sim signoff/pocna.toml trim --corner
  ss_cold``, schematic). The other benches run at code 4 and have no such
  check yet.
* **DAC sink junction on VPR.** The operating-point check above first
  failed at ff_hot for a true solution: at code 0 the DAC cascode MC
  carried 172 fA and the sink MO only 121 fA. The rest, 52 fA, leaves
  through the drain junction of MO, which sits on VPR because MC is fully
  on. The trim post had counted only the junctions that touch VPR directly,
  so it gave a leakage share of 0.007 % where the share is 30 % at code 0
  and 7 % at code 4. The junctions of the 34 GN diodes are meant to offset
  it, and they do in part: the VPR current stands 22 % above the scaler
  input over 34 at code 0 and 3.7 % above at code 4, against 4.1 % and
  2.5 % at tt (``signoff sim signoff/pocna.toml trim`` at ff_hot and tt,
  schematic). Fix: the check counts the sink's junction, and the post
  prints sc_junction_current and dac_scaling_error. The leakage itself
  stays, since MO already has a minimum NMOS drain (0.12 um2, 1.0 um of
  field edge), and codes 0 to 2 miss the 10 % aim of design review R12 at
  70 C. It is listed as review_vpr_leakage in signoff/pending.
* **Node voltages read as AC vectors.** After an ``ac`` analysis, ``v(node)``
  in the replica and trim control blocks returned the complex AC vector of
  the current plot, not the DC voltage, and the posts read nonsense. Fix:
  each deck runs ``op`` and reads node voltages in that plot, with ``let``
  copies taken before the next analysis.
* **Enclosed gates cannot be drawn.** The first pseudo-resistor kept X and M
  inside ring gates, which Magic's full rules refuse (poly.11). Fix: the pair
  is one straight thick-oxide stripe of two 0.42/4 gates with M left
  unwired between them, and the fast-settle switch is a separate two-finger
  LVT device with X between its fingers. The replica takes the same thick
  unit. The noise row then misses at ff_hot (9.21 uV, signoff run of
  signoff/pocna.toml), because the switch's thin-oxide X diffusion conducts
  0.20 pS at 70 C. Three switch variants are recorded in
  doc/runs/noise-attempts.txt and the row is listed in signoff/pending.
* **Junction estimate cut short.** The first run of the reworked trim post
  gave 2.5 pS on X at tt. The junction deck had lost the corner's option
  and temperature lines, because the header was cut at the first include
  whose name ends in cells.spice, which is the kit's specialized_cells.spice.
  ngspice's default gmin of 1 pS then stood in every junction. Fix: the
  header ends at the line that includes exactly cells.spice.
* **Stale cells in Magic.** ``load CELL -force`` reads a .mag left by an
  earlier run, so a second run drew every device twice and LVS failed.
  Fix: each script deletes the .mag files it writes before drawing.
* **Held VCM - VPR moved by the hold edges.** With the replica's gates
  alone on VPR (about 0.6 pF), the HOLD edges and the 30 fF of node RD moved
  VCM - VPR by 6.6 mV (settling bench at tt, schematic). Fix: a 4 pF MIM
  capacitor from VPR to VCM. It slows the first wake after power-up to
  2.5 s at tt, which is listed with review_settling in signoff/pending.
* **Device probes inside the extracted core.** With the drawn core in
  signoff/pocna.toml, the wake bench stopped at its first line that read
  the input pair's threshold shift, because the extracted devices carry
  Magic's names. Fix: the same-die check reads a device of the bias block,
  which stays schematic, and the post finds the devices whose gate is XP
  in the simulated netlist and steps their threshold for the offset gain.
* **Trim code chosen twice.** Two of the ten mismatch samples at tt failed
  in the trim post, because the deck chose its noise code with fHP 3 dB
  under the band's peak and the post with fHP 3 dB under the gain at 1 kHz.
  Codes 5 and 6 then stood 0.028 and 0.032 decades from 1 Hz. Fix: the post
  refers fHP to the peak as well.
* **Trim code chosen twice, at a tie.** With the pair's well at VDD, samples
  1 and 5 of the ten at tt failed in the trim post again. Codes 4 and 5 of
  sample 1 stood 0.0442 and 0.0439 decades from 1 Hz by the post's reading,
  while the deck's meas, which interpolates the same sweep about 0.1 % apart
  in fHP, ranked them the other way. Fix: where the deck's code lies within
  0.002 decades of the nearest, the post keeps it and says so.
* **Magic exits 0 on a script error.** A layout script with a missing brace
  left the previous GDS in place and ``make layout`` reported success.
  Fix: each layout rule deletes its GDS before Magic runs, so a failed
  script leaves no file and the rule fails.
* **Thick-oxide hold switch too weak after power-up.** A thick-oxide MRD
  (0.42/0.5) cut its drain leakage on VPR, but in the cold start at ss_cold
  it could not pass the DAC current while VPR slews down, so RD fell to
  0.06 V and VCM - VPR was still 121 mV short after 5 s (settling bench,
  extracted core). Fix: MRD stays LVT. The DAC switch MC became two
  straight fingers in the VCM well, because its enclosed drain could not
  be drawn, and that change alone took the error after 25 cycles of 2 ms
  asleep and 2 ms awake at ff_hot from +27.5 mV to -1.5 mV.

* **The thick switch's X junction is not 15 fS.** The thick-oxide switch
  sharing A's contacted diffusion leaves X with 0.56 um of field edge and
  the shared 0.12 um2 of area, 8.1 fS from each of MA and MS at ff_hot, and
  a quarter of M's 15.5 fS, 20.2 fS in all against the 15 fS of the noise
  budget (trim bench, ff_hot, schematic). No smaller legal geometry exists,
  so the OTA's share carries the difference. As drawn, Magic extracts
  pd = 0.71 um for each device on X (0.58 um of field edge), and the
  extracted core gives 18.9 fS (trim bench, ff_hot, extracted core).
* **Records in a fresh clone.** ``make settling``, ``make noise-temperature``
  and ``make record`` wrote their logs into build/signoff before anything
  had made it, so in a fresh clone every run ended at the shell's redirect
  with exit status 2 and the records held no figure. Fix: each record target
  makes build/signoff first.

Drawn core (layout/)
--------------------

* **Shield on the tracks alone.** A VSS line between the VPR and FSB tracks
  left C(FSB, VPR) at 2.16 fF, because FSB's metal3 run from each
  pseudo-resistor lay beside VPR's and crossed under the VPR track four
  times. Fix: a VSS metal3 line between the runs, and FSB crosses the VPR
  track on metal2 under a VSS cover, which gives 0.33 fF.
* **OTA end dummies widen the OTA.** The source and sink rows now end in
  dummy units tied to their tap rings, which widens the OTA from 130.9 to
  145.5 um within the same core outline. Netgen drops the dummies because
  all their terminals are on one net, as it does the pair's and the CMFB's,
  so the schematics carry none.
* **Core wired to old OTA trunks.** Shorter NMOS cascodes (L = 5) moved the
  OTA's trunks 1.04 um inwards and narrowed the cell, while the core script
  kept the old positions. The OUTN stub landed on the VCMFB trunk, the
  outputs were left open and the OTA's VDD ring lost its rail, so the
  extracted trim bench at ff_hot found VPR at VCM and X at 0.05 V. LVS
  flagged it, but behind the pseudo-resistor's own mismatch. Fix: the core
  script reads the OTA's height, width, trunks and inputs from the cell's
  labels and stops when a trunk is out of order.

Model (pocna_channel.va, model/extract.py)
------------------------------------------

* **Model noise a thousand times high.** The model bench first printed
  2.1 mV of input noise at tt. Cause: ngspice's ``inoise_total`` is already
  an rms voltage, and the bench took its square root. Fix: the figure is
  ``inoise_total`` itself, and the model then gave 4.34 uV against 4.34 uV
  for the channel's ``.noise``.
* **CMFB capacitors counted twice.** The extracted core's MIM devices
  include the CMFB's 3.6 pF from each output to VCMFB, which the OTA block
  run already carries in its output capacitance. Fix: a MIM device enters
  the model's capacitance matrix only between signal nets and VCM.
* **OTA sweep with free outputs took minutes.** A DC sweep of the open-loop
  OTA with its outputs free ran dynamic gmin stepping at every one of 601
  points (3.5 minutes at tt). Fix: gm and the current limit come from a
  sweep with the outputs held at VCM, and the swing from two overdriven
  operating points.
* **Recovery from the electrode step is not 1 ms.** The first record bench
  measured the time for the output to come within 0.1 V of zero inside the
  20 ms after the 50 mV step, and failed on the transistors, which end the
  20 ms at -0.147 V. Cause: the rails are left within 50 us, but a residue of
  a few hundred mV then decays through the pseudo-resistors' law over tens
  of ms. Fix: the bench compares the two waveforms over the 20 ms and takes
  the recovery from the model's 10 s record (60 ms).
* **Junction on X unresolved at 0 C.** With the thick-oxide switch the model
  bench failed at ss_cold, because the junction on X, taken as the current
  of a 5 mV forward step, read exactly zero at 0 C (about 1e-20 A) and its
  activation energy could not be fitted. Fix: the junction is the sum of the
  zero-bias conductances (gbd) of MA's and MS's drains on A, the same
  quantity that the trim bench reads.
* **Spike trough short of its set peak.** The test signal's spikes reached
  96 % of the set amplitude, because the positive lobe overlaps the trough.
  Fix: the shape is scaled by its own trough.

Duty-cycle bench (benches/duty.sp)
----------------------------------

* **A param used only inside an expression.** signoff refused
  ``--at awake_ms`` because the deck used the param only inside
  ``{(sleep_ms + awake_ms) * 1m}``. Fix: ``.param awake = {awake_ms * 1m}``,
  and the same for the sleep.
* **No awake operating point with the sequencer.** The sequencer's registers
  are unknown until pd first rises. Fix: a digital OR on en and AND on fs,
  with an init signal, hold EN high and FS low until 1 us after pd first
  rises.
* **A free-running clock is slow.** A 100 kHz clock over the whole run puts
  a time point every few us. Fix: the clock runs at 100 kHz for 2.1 ms
  around each release and at 10 Hz otherwise. d_cosim warns once per cycle
  that an event is 2 ns in the past where the window opens, while pd is high
  and the sequencer is in reset.

Sequencer (pocna_wake)
----------------------

* **settle = 0 held fast-settle one clock.** fs_open is a register set on
  the edge after run rises, so settle = 0 and settle = 1 both opened
  fast-settle one clock after en (logic bench, 10 failures). Fix: fs and
  ready's register take ``fs_open | (run & settle == 0)``, so settle = 0
  opens fast-settle on the edge that raises en. The settle pins must then
  be held from release until ready.
* **Reset test sampling race.** The first reset test counted 2 unknown
  outputs, from periodic samples in the same time step as a pd edge, read
  before the outputs had updated. Fix: the periodic samples sit 2 ps off the
  stimulus grid.
* **No reset edge for pd high from time zero.** In Icarus the registers see
  no rising edge of pd when it starts high, so a release before the first
  clock leaves X on the outputs, although silicon's level-sensitive reset
  has cleared them. The outputs are gated by pd to cover the time before the
  first clock, and the reset test releases such a unit after a few clocks.
* **No Liberty at the channel's supply limits.** The kit's sky130_fd_sc_hd
  has no view at 1.62 V or 1.98 V, so the flow's corners are ss at 100 C and
  1.60 V and ff at -40 C and 1.95 V, the nearest on either side.
* **Planted fault no longer applied.** The patch bias_mirror_width did not
  apply once pocna_bias.sch was redrawn as the source. It was made again on
  the new file, and the patched netlist is the same as before (XM4 W=4
  nf=2).
