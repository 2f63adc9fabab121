=========================
Pocna channel plan review
=========================

1 Scope
=======

The channel plan was reviewed against the specification before design work
began. Each finding below was worked out as a concrete failing case by hand
calculation. The table gives the case, its severity, the fix taken into the
design (or the reason for none) and the bench or run that shows it. Findings
R1 to R15 come from the first two rounds. S1 and S2 come from a later reading
of the plan and the specification, in which nothing was simulated. The rows
L1 to L11 come from the review of the first build and of the revised plan
(section 3), the rows H1 to H9 from the review of the power-down hold
and of the thick-oxide pseudo-resistor (section 4), N1 to N6 from the review
of the complete build (section 5), and W1 to W5 from the review of the
fast-settle switch scheme and the VCM keeper (section 6). Where a figure was read
again on the drawn core, the Covered by column gives the later run.

2 Findings
==========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 70 C one minimum p+ diffusion leaks more than a 4 TOhm pseudo-resistor
       device conducts. Wells on the middle node bridge OUT to X, an NMOS switch
       pulls current out of X, and a wide replica leaks more than the DAC sinks.
     - Blocks fHP trim and noise at ff_hot
     - Pseudo-resistors and fast-settle switches are PMOS in one n-well at VCM.
       No NMOS diffusion touches X or T. The pseudo-resistor and replica devices
       are thick-oxide pfet_g5v0d10v5 since L6 (first standard pfet_01v8,
       because the LVT device conducts 8 pS at zero VSG).
     - trim bench at tt, ss_cold and ff_hot, fhp_code{0,15}_hz and
       x_junction_current_fa. On the extracted core at ff_hot (trim bench,
       2026-12-25): fHP 0.17 to 2.41 Hz from code 0 to 15, junction current
       into X 0.016 fA
   * - R2
     - The feedback pseudo-resistor's noise refers to the input as
       4kT/(R (2 pi f C1)^2), 4.5 uV differential from 1 Hz at 27 C, seven times
       the first estimate.
     - Leaves 0.7 uV of margin on the noise row at ff_hot, and puts the 5 uV
       stretch row out of reach
     - Noise budget redone, trimmed fHP held near 1 Hz, OTA noise held to
       3.3 uV
     - trim bench at tt and ff_hot: noise_share_{group}_pct from each
       device's .noise contribution, and noise_pr_channel_uvrms, the
       pseudo-resistors' channel noise that .noise leaves out (design notes).
       Signoff run of signoff/pocna.toml, extracted core: 4.37 uV at tt
       and 5.19 uV at ff_hot; the total estimate noise_estimated_uvrms is
       6.85 uV at ff_hot
   * - R3
     - ngspice's .noise gives junctions no shot noise. A contacted X diffusion at
       70 C would add about 17 uV in silicon.
     - Silicon can miss the noise row while .noise passes it
     - The trim post adds 4kT G0 of every junction on X from the operating point
       and prints it as noise_junction_uvrms beside noise_uvrms
     - trim bench at all three corners, noise_junction_uvrms. On the
       extracted core (trim bench, 2026-12-25): 0.14 uV at tt, 0.03 uV at
       ss_cold and 1.85 uV at ff_hot, from 18.9 fS of thick-oxide p+ on X
       (N2). The LVT switch before it gave 6.04 uV at ff_hot from 201 fS.
       The enclosed islands of the first schematic gave 0.02 uV, but cannot
       be drawn
   * - R4
     - The NMOS folded sinks' flicker noise was left out. At 40 um2 each they add
       9.8 uV at ff_hot.
     - Blocks the noise row
     - Sinks sized for flicker, every folding and top device in the budget
     - trim bench, noise_share_{group}_pct at tt and ff_hot: the input pair
       53 % and the rest of the OTA 29 % at tt, 51 % and 34 % at ff_hot
       (signoff run of signoff/pocna.toml, schematic)
   * - R5
     - The output branch sources 1.5 uA, while 8 mVpp at 1 kHz needs 3.6 uA into
       2.5 pF.
     - None: the need is 3.6 nA, not 3.6 uA (a slip of 1000 in the plan, see
       the design notes). The THD stretch row misses for another cause, the
       feedback pseudo-resistor's VSG swing (design notes).
     - 4 uA in each output branch kept
     - thd bench, peak_load_current_ua
   * - R6
     - The host keeps sourcing 1 uA into IBIAS in power-down. With a PMOS
       isolation switch it flows into VDD.
     - idd_pd is invalid and the pin is overstressed
     - IBIAS is steered to VSS through an NMOS that is on while EN is low. The
       host source has its own supply in every bench.
     - supply bench at all three corners, v_ibias_pd_v and idd_pd_na:
       idd_pd 0.27 nA at ff_hot (signoff run of signoff/pocna.toml,
       schematic)
   * - R7
     - The input present when fast-settle opens is frozen on C1 and moves the
       baseline by 115 times that sample.
     - Blocks wake_baseline unless the stimulus is defined
     - The wake bench releases pd on a clock edge and its sine crosses zero at
       the fast-settle edge. The switches' kT/C on 3.2 pF (about 8 mV rms in
       silicon) is stated in the datasheet; the OTA's noise frozen at the
       same edge adds to it and was not estimated, so a wake-up on silicon
       can leave a random baseline above 10 mV.
     - wake bench; ``make wake-release`` records the run with the sine started
       at release in doc/runs/wake-release.txt: baseline error 32.3 mV
       against 10 mV at tt, as this finding predicts; the random baseline is
       listed as review_wake_random_baseline in signoff/pending
   * - R8
     - VPR parked at VCM settles for seconds after power-down.
     - Degrades wake-up, no row sees it
     - Superseded by R15
     - ``make settling`` (L1)
   * - R9
     - Capacitance from X to OUT adds to the 20 fF of feedback, 0.42 dB for each
       fF.
     - Can fail core_gain once extracted
     - Cb budgeted at 0.3 fF, C3 units and OUT routes kept away from X plates
     - extraction of the drawn core: C(XP, OUTN) = C(XN, OUTP) = 0.122 fF;
       core_gain 40.98 to 41.06 dB at the three corners (signoff run of
       signoff/pocna_core.toml in CI, 2026-12-24)
   * - R10
     - A linear model cannot record the 50 mV electrode step, which drives
       5.75 V of differential output.
     - The 10 s record would be wrong
     - The model clips at the swing limits and its pseudo-resistor follows the
       DC sweep of pocna_pseudores
     - ``make record`` (doc/runs/record.txt, 2026-12-24, tt): over the 20 ms
       after the step the model and the transistors peak at +1.22 and +1.20 V
       and end at -0.164 and -0.147 V, 42 mV rms apart. The output does not
       return within 1 ms as this finding expects. A residue of a few hundred
       mV decays through the pseudo-resistors' law and is within 0.1 V after
       60 ms in the model's 10 s record
   * - R11
     - A wide, short replica does not track the 0.42 um pseudo-resistor devices.
       K ranges from 51 to 217 over the corners.
     - Blocks fhp_trimmed at ss_cold
     - The replica is built from the pseudo-resistor's own unit device
     - ``make replica`` (benches/replica.sp at tt, ss_cold and ff_hot,
       recorded in doc/runs/replica.txt, 2026-12-25): tracking ratio 0.50 to
       0.51 at tt and 0.48 to 0.49 at ss_cold over codes 0, 4 and 15, and
       0.52 at ff_hot at codes 4 and 15, near the 0.5 of two equal devices
       in series in weak inversion. At ff_hot and code 0 it is 0.78, where
       the replica unit's junction carries 18 % of its current. With the
       earlier LVT switch leaking across the pair it was about 0.7
   * - R12
     - A single-finger replica drain leaks as much as it conducts at 70 C.
     - With R13, blocks fhp_trimmed at ff_hot
     - Drains on VPR are few, long and between gate fingers, with under 10% of
       the replica current in junction leakage at 70 C
     - trim bench at all three corners, vpr_junction_share_code{0,4,15}_pct,
       now the sum of every junction's magnitude on the replica's path. At
       ff_hot on the present gate bias (doc/runs/vpr-leakage-attempts.txt):
       68 % at code 0, 21 % at code 4 and 7 % at code 15, mostly the sink
       XMO's n+ drain (52 fA) and the 128 replica drains (35 fA). The p+
       junction of the DAC switch on SC offsets part of the sink's, so the
       net DAC scaling error is 3.9 %, -0.3 % and 0.7 %. The aim misses at
       70 C for codes 0 to 5; the trim lands on code 6. Listed as
       review_vpr_leakage in signoff/pending
   * - R13
     - A middle node between two straight gates keeps 0.42 um of field edge,
       0.68 pS at 70 C, which forces noisier devices.
     - Blocks noise at ff_hot
     - M was first an island enclosed by the gates. That geometry cannot be
       drawn (L6), so M now lies between two straight thick-oxide gates,
       unwired, with the least field edge that straight gates allow
     - trim bench at ff_hot on the extracted core,
       m_junction_conductance_fs: 15.5 fS against about 270 fS per device
       of the pair (2026-12-24)
   * - R14
     - Junctions on X and M multiply the OTA offset by 8 to 15 at 70 C, and the
       output drifts through the wake fit window.
     - Likely blocks wake_baseline_mismatch at ff_hot
     - X was first enclosed by its gate as well. That geometry cannot be
       drawn (L6). X is now the one contacted diffusion that the thick
       pair's end shares with the thick fast-settle switch (N2)
     - wake bench on the extracted core (``signoff sim``, 2026-12-25),
       offset_gain: 0.94 at tt and at ss_cold. wake_baseline_mismatch is at
       most 1.22 mV against 10 mV over six samples at tt. Mismatch samples
       at ff_hot are not run.
   * - R15
     - With realistic replica currents VPR settles slowly whatever its
       power-down state, and a VPR parked low leaves fHP near 490 Hz in the
       fit window at ss_cold.
     - Degrades wake_gain margin at ss_cold
     - VPR is held at VCM while fast-settle is closed, so the pseudo-resistors
       are off when it opens and VPR then falls at the DAC current
     - wake bench at ss_cold; ``make settling`` (L1, H1)
   * - S1
     - A trim search that changes the code with alterparam and reset may draw
       new mismatch at every code, so the code nearest 1 Hz could come from
       another die.
     - Would invalidate fhp_trimmed_mismatch
     - The trim bench changes the code with alter on the trim sources, with no
       reset. Its post checks that a bias device's threshold is the same at
       all 16 codes and fails otherwise. The device sits outside the drawn
       core, whose extracted devices have no schematic names.
     - trim bench, every mismatch sample
   * - S2
     - Noise, bandwidth and gain with mismatch have no run on the extracted
       core. A drawn middle node with field edge would raise the noise at
       ff_hot to about 7.5 uV while the schematic reports 6.3 uV.
     - Could sign off a layout that misses the noise row
     - When the core is drawn, its configuration carries the noise, bandwidth
       and mismatch-gain rows, run on the channel with the extracted core
     - signoff/pocna_core.toml: core_gain_mismatch, core_bandwidth and
       core_noise on the channel with the extracted core. core_noise is
       6.85 uV at ff_hot (trim bench, 2026-12-25)

3 Review of the first build and of the revised plan
===================================================

The first build was read as a whole, and the plan as revised after it was
read once more for faults between its parts. The table below gives each
finding with the fix taken and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After release VCM - VPR climbed from 0 to its awake 0.29 V over about
       2.2 s at tt, so fHP stayed far from its trim for seconds after every
       wake-up.
     - Major for a duty-cycled channel
     - The gate bias holds VCM - VPR on the replica's gates and a 4 pF MIM
       capacitor CH through power-down and fast-settle (HOLD = OR(ENB, FS))
     - ``make settling``, doc/runs/settling.txt (extracted core,
       2026-12-25): 1 ms after release the error is -1.4 and -1.9 mV at
       tt, -1.1 and -2.6 mV at ss_cold, -0.4 and -2.1 mV at ff_hot after
       sleeps of 10 ms and 1 s. The cold start takes 2.5, 4.3 and 1.0 s to
       come within 5 mV
   * - L2
     - The noise row judged .noise alone, which gives the pseudo-resistors'
       channel noise at a small part of 4kT G and the junctions no shot
       noise.
     - The signed-off figure left out the largest source
     - The rows noise, noise_typical and core_noise judge
       noise_estimated_uvrms, .noise with both terms added from the
       operating point
     - trim bench on the extracted core: 5.59 uV at tt, 5.12 uV at
       ss_cold and 6.85 uV at ff_hot (``signoff run``, 2026-12-25)
   * - L3
     - The DAC sink's drain junction drew 52 fA from VPR at ff_hot, 30 % of
       the DAC current at code 0.
     - Minor, shifts the low codes at 70 C
     - The DAC switch MC opens while HOLD is high, so the sink's junction
       leaves VPR during the hold. Awake it still reaches the replica's
       path through MC
     - trim bench, vpr_junction_share and dac_scaling_error (R12 row);
       three variants in doc/runs/vpr-leakage-attempts.txt
   * - L4
     - corner_frequencies referred both corners to the gain at 1 kHz, 0.12 dB
       under the band's peak for corners at 0.55 Hz and 6.1 kHz.
     - Minor, optimistic near the 6 kHz limit
     - Both corners are referred to the band's peak
     - tests/test_bandpass.py,
       test_corners_at_a_reference_are_referred_to_the_peak, which fails
       on the old code
   * - L5
     - The OTA, CMFB and bias schematics are written by a script
       (xschem/gen_amplifier.py), so they are not where a designer edits.
     - Style
     - Fixed. The OTA, CMFB, bias and capacitor array schematics are the
       source, each array of unit capacitors one bus instance (XC1P[23:1]),
       and both writers are removed
     - the leaf netlists before and after, compared device by device
       (model, nets, parameters, port order): all 696 devices match, and only
       the capacitor units are renamed (XC1P_1 to XC1P[1]); LVS of the drawn
       core matches
   * - L6
     - Enclosed gates are refused by Magic's full rules (poly.11), so X and
       M keep field edge. With pfet_01v8 on X it conducts 0.91 pS at 70 C
       and the noise estimate at ff_hot rises to about 12.2 uV.
     - Major, noise row at ff_hot out of reach by analysis
     - Pseudo-resistor pair in thick oxide (pfet_g5v0d10v5, 0.42/4, one
       straight stripe, M unwired between the gates), the replica of the
       same unit, and first a two-finger LVT fast-settle switch with X
       between its fingers, since N2 a thick one in the same stripe
     - core_noise and noise at every corner: 6.85 uV at ff_hot (trim bench
       on the extracted core, 2026-12-25), with 18.9 fS on X. With the LVT
       switch it was 9.37 uV (CI, 2026-12-24); the switch variants of that
       time are in doc/runs/noise-attempts.txt. ``make
       noise-temperature``: 6.43 uV at tt process and 70 C
   * - L7
     - With VPR and VCM held behind switches, the diode-connected replica and
       the DAC's cascode still passed current between them, about 50 mV of
       loss in a 1 s sleep.
     - The L1 goal fails for 1 s sleeps
     - MRD opens the replica's drain from VPR, MC opens the DAC from RD and
       MGN opens the DAC's gate GN from its diodes while HOLD is high
     - ``make settling``, ihold_{10ms,1s}_fa, the current through MRD
       during the sleep: below 5 fA at every corner (doc/runs/settling.txt)
   * - L8
     - Replica drains with legal field edge leak more than the replica
       conducts at 70 C.
     - Major, blocks fhp_trimmed at ff_hot
     - The replica is 128 of the thick-oxide pseudo-resistor unit with its
       drawn ad and pd
     - trim bench at ff_hot on the extracted core: fHP 0.17 to 2.41 Hz from
       code 0 to 15 and 1.00 Hz at the chosen code 6 (2026-12-25); the 128
       drains leak
       35 fA (doc/runs/vpr-leakage-attempts.txt)
   * - L9
     - Devices of other kinds cannot share X's diffusion, and a wide switch
       puts its X and OUT contacts side by side.
     - Coupling and wake baseline at risk
     - X was first the middle diffusion of the LVT switch, joined in metal1
       to the end of the thick stripe. Since N2, X is the contacted
       diffusion that MA and the thick switch MS share in one stripe, and
       OUT leaves at the stripe's far end on metal2
     - DRC and LVS of pocna_core (signoff/pocna_core.toml); extraction:
       C(XP, OUTN) = 0.046 fF, and 18.9 fS on X at ff_hot in the noise
       estimate
   * - L10
     - The wake bench starts every node at 0, so the wake rows pass whatever
       the hold does, and a d_cosim run of a 1 s sleep would take hours.
     - The L1 fix would go unverified
     - benches/settling.sp drives EN and FS from sources with the
       sequencer's timing, starts from the awake operating point of the
       same die and takes a 5 ms maximum step during a 1 s sleep. The cold
       start is its own case
     - doc/runs/settling.txt: 36 to 80 s of transient per hold run
   * - L11
     - The trim bench ran .noise at all 16 codes and read one.
     - CI time
     - The code is chosen from the 16 AC sweeps and .noise runs once
     - benches/trim.sp; the trim bench's time in the CI log

4 Review of the power-down hold and of the thick-oxide pseudo-resistor
======================================================================

Both changes alter the architecture, so they were reviewed against the
specification and the earlier findings before sign-off. Eighteen concrete
cases were worked through them, by hand and in simulation at tt, ss_cold
and ff_hot on the extracted core, at code 4 and with no mismatch. Sleeps of
10 ms and 1 s, every edge order of EN and FS, the wake after a held sleep,
idd_pd through a 10 s sleep, the thick pair's region over the output swing,
the LVT switch settling X at ss_cold (0.11 us) and C(XP, OUTN) passed. The
failing cases are listed below. Mismatch samples, the crossings, the wake
bench with the sequencer from a held start and hold runs at other codes
were not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Repeated short wake-ups: each release leaves a residual that the
       0.3 s loop barely corrects while awake. After 25 cycles of 2 ms asleep
       and 2 ms awake the error was +27.5 mV at ff_hot, -5.5 mV at tt and
       -4.7 mV at ss_cold.
     - fHP far from its trim in fast duty cycling
     - The DAC switch MC was redrawn (H8), which cut its charge at release.
       The residual left at tt and ss_cold comes from RD sharing its offset
       with VPR, and is not fixed
     - ``make duty-cycle`` (doc/runs/duty-cycle.txt, 2026-12-25, extracted
       core, sequencer through d_cosim): after 25 cycles of 2 ms asleep the
       error 1 ms after the last release is -5.75, -5.15, -4.61, -4.45 and
       -4.31 mV at tt for 2, 5, 8, 9 and 10 ms awake, and -3.75 mV at
       ss_cold and -2.57 mV at ff_hot for 9 ms awake. The least awake time
       per cycle of 2 ms asleep is 8 ms. Longer sleeps
       have no duty-cycle run; listed as review_duty_cycle in signoff/pending
   * - H2
     - A trim code changed during the hold keeps the old code's VCM - VPR:
       after a change from code 4 to 8 the error 1 ms after release is -22 to
       -27 mV, within 5 mV after about 0.3 s.
     - The L1 goal does not cover it
     - None in the circuit. A code change settles in the awake loop's time,
       about 0.3 s after the next release
     - stated in the datasheet, section 5
   * - H3
     - The cold start after power-up takes 2.6 s at tt, 4.4 s at ss_cold
       and 1.0 s at ff_hot to come within 5 mV.
     - The first wake only
     - None small: the DAC charges 4.6 pF at its sub-pA current
     - ``make settling``, settling_cold_s
   * - H4
     - A 10 s sleep at ff_hot ends 13.7 mV off, so the goal holds up to about
       3 s there. Most of the 7.7 fA of leakage is MRD's LVT drain on VPR.
     - Outside the goal's sleeps
     - A thick-oxide MRD cuts that drain, but cannot pass the DAC current in
       the cold start at ss_cold (design notes), so MRD stays LVT
     - stated in the datasheet, section 5, with the longest sleep for which the
       goal holds
   * - H5
     - The kit's transistor models set igcmod = igbmod = 0 and the MIM
       capacitor is ideal, so no simulation shows the gate or capacitor
       leakage on the held nodes.
     - The hold's leakage budget (23 fA at ff_hot) is not shown
     - None in the circuit
     - listed as review_hold_leakage in signoff/pending
   * - H6
     - VCM is not driven in power-down and falls to 0.25 V at tt and
       0.07 V at ff_hot within 1 s, taking VPR below VSS. Within 1 s the held
       difference moves by only 0.9 % of VCM's movement.
     - Against the plan's premise of a well that does not collapse
     - Fixed. In power-down the host's bias current flows through M3 into
       M24, a copy of the VCM diode, so VCM is held near its awake value
       while the host keeps IBIAS (W5)
     - ``make settling`` (doc/runs/settling.txt): VCM through the 1 s sleep
       and the output baseline and gain after it, at the three corners
   * - H7
     - GN is not held: it droops by 82 mV at tt and 353 mV at ff_hot in a
       1 s hold, and the DAC is back only 3 to 5 ms after release.
     - None against the goal; the schematic's note was wrong
     - The note at MGN now gives the droop
     - ``make settling``, error_4ms against error_1ms
   * - H8
     - The DAC switch MC had an enclosed drain island (pd = 0), which
       cannot be drawn, in its own n-well at RD, whose junction to the
       substrate the kit does not model.
     - The gate bias could not be drawn as simulated
     - MC is two straight LVT fingers with RD between them, in the well at
       VCM
     - trim bench at the three corners and ``make settling`` on the
       present gate bias; the gate bias is not drawn yet
   * - H9
     - The extraction couples FSB to VPR by 16.8 fF, so each FS edge steps
       VCM - VPR by about 7 mV. The two steps cancel only when FS rises and
       falls within one hold.
     - The first FS fall after power-up is unpaired
     - Fixed. A VSS line runs between the VPR and FSB routes, and FSB
       crosses the VPR track on metal2 under a VSS cover. VSS was chosen over
       VCM because VCM is not driven in power-down (H6)
     - extraction of the drawn core (signoff run of signoff/pocna_core.toml
       --only pex, 2026-12-24): C(FSB, VPR) = 0.33 fF, so each FS edge steps
       VCM - VPR by about 0.14 mV by the same ratio (not simulated)

5 Review of the complete build
==============================

The complete build was read by a reviewer with the CI run's logs, a trim run
at ff_hot on the core's schematic and one-device decks. The findings N1 to
N6 are listed below with the fix taken and the run that covers it. Unless a
row names another run, the figures are from ``signoff sim`` of the named bench
on the extracted core with the schematic bias, gate-bias and fast-settle gate
blocks, on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The noise estimate at ff_hot was 9.37 uV against 7. Without any
       junction on X it would still have been 7.16 uV, from 5.19 uV of
       .noise and 4.94 uV of pseudo-resistor channel noise, so a better
       switch alone could not meet the row.
     - The headline row missed
     - The OTA's tail takes 18 of its 20 uA and the input pair is LVT
       900/0.45, so the sinks' and top sources' noise falls as 1/gm1^2. The
       top sources carry 1 uA each through 830 kOhm of degeneration. The X
       node carries only thick-oxide p+ (N2)
     - trim bench: noise_estimated_uvrms 5.12, 5.59 and 6.85 uV at
       ss_cold, tt and ff_hot, from .noise 3.23, 3.48 and 3.92 uV, the
       junctions 0.02, 0.14 and 2.15 uV and the pseudo-resistor channel
       3.97, 4.37 and 5.19 uV. ``make noise-temperature``: 6.43 uV at tt
       process and 70 C
   * - N2
     - The LVT fast-settle switch's X diffusion conducts 201 fS at ff_hot. A
       thick NMOS switch leaks 26 fA from its n+ drain at ff_hot.
     - Design choice for N1
     - Each switch MS is a thick-oxide pfet_g5v0d10v5 0.42/0.5 in its
       pseudo-resistor's stripe, sharing the contacted A diffusion with MA.
       pocna_fsgate kicks its gate FSB below VSS through an 800 fF MIM
       capacitor while FS and EN are high. Reviewed before it was drawn
       (section 6)
     - trim bench at ff_hot: x_junction_conductance_fs 18.9 fS.
       Extraction: ad 0.0609 um2 and pd 0.71 um for each device on X, and
       no other diffusion on XP, XN, TP or TN
   * - N3
     - The loop bench's wire loads were typed by hand and read again after
       every layout change.
     - A redraw could sign off stability on a core that no longer exists
     - benches/loop_bench.py reads each net's capacitance from the run's
       own extraction of the core ($SIGNOFF_NETLIST) and fails on a core
       without extracted capacitance
     - loop bench at ff_hot: 364 and 361 fF on OUTP and OUTN, 230 fF on
       XP, pm_cm 53.6 degrees; tests/test_wire_loads.py
   * - N4
     - The records were run on a core older than the one they describe.
     - Records out of date
     - Each record names the commit it ran on, marked when the tree had
       changes
     - doc/runs/noise-temperature.txt, crossings.txt, settling.txt and
       duty-cycle.txt, each with its commit
   * - N5
     - The model's noise density was below the transistors' between about
       150 Hz and 2 kHz at tt.
     - The model could understate the noise in the spike band
     - The OTA's noise is fitted with a free flicker exponent over the band
     - model bench: noise_density_error_pct, the worst density error from
       10 Hz to 10 kHz
   * - N6
     - NEF was not given.
     - Incomplete datasheet
     - The datasheet gives NEF with and without the electrodes, from the
       sign-off run's noise and supply current
     - datasheet, section 6
   * - N7
     - Referred through 2.3 pF, not the array's 1.99 pF, the estimate at
       ff_hot read 6.86 for 7.22 uV.
     - The noise row missed
     - C1 read at each corner. Pair's well at VDD
     - noise and noise_low_supply

6 Review of the fast-settle switch scheme and the VCM keeper
============================================================

The thick-oxide switch with its kicked gate and the VCM keeper change the
architecture, so a reviewer who had no part in them worked seven cases
through them on the schematics of the core and the blocks around it, at
tt, ss_cold and ff_hot, before the pseudo-resistor cell was drawn again.
The output short that pocna_fsgate then had was in every run of the review.
The following cases passed.

* FSB droops by 0.7 to 1.2 mV over the longest hold (63 clocks at 100 kHz,
  630 us). At its end the switch on X conducts 11.9, 21.9 and 31.6 uS at
  ss_cold, tt and ff_hot (7.95 uS at ss_cold with the core's 71 fF of wire
  on FSB), and a 50 mV differential start on X is left at about 1 uV.
* At the fast-settle edge MS puts 0.33 to 0.62 fC into each X and 0.21 to
  0.37 fC into each T. The two sides match, so the differential step is
  below 0.23 uV. The switches would have to differ by 32 % in charge to
  reach the baseline limit.
* FS pulses of 5 and 50 ns never fire the kick. FSB recovers within
  0.41 us and the baseline moves by less than 0.012 mV.
* When EN falls with FS high, FSB recovers to VDD within 0.42 us, and no
  node of pocna_fsgate leaves the supply range by more than 0.3 V. The
  charge left on X is common mode and cleared by the next hold.
* Every thick-oxide device stays below 3.1 V across any two terminals.
* With the host's IBIAS kept through a 1 s sleep, VCM moves by +4.6, +0.1
  and -4.3 mV at ss_cold, tt and ff_hot, and after release the baseline
  reads 0.051, 0.038 and 0.024 mV and the gain 0.003 to 0.011 dB from its
  AC value (nominal die).

The failing cases are listed below. The extracted core, mismatch outside
W1 and runs of the fixes other than those named were not part of the
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the outputs shorted through the hold, X and OUT stood at one
       voltage at the fast-settle edge, so the OTA's offset was not stored
       on C1. The wake bench over 6 mismatch samples read baselines up to
       111.7 mV at ss_cold and 191.1 mV at tt, 77 to 154 times each die's
       own output offset.
     - wake_baseline_mismatch missed
     - The output short is removed. With the 80/5 cascodes the loop
       through the closed switches is damped (design notes)
     - wake bench over 6 mismatch samples: baselines of 0.56 to 1.22 mV
       at tt and 0.08 to 0.80 mV at ss_cold
   * - W2
     - Without the short, the loop through the closed switches rings after
       EN rises. At ss_cold a 50 mV start on X leaves 5.1 mV of baseline
       after a hold of 40 us and 0.05 mV after 80 us.
     - Short holds at ss_cold
     - The datasheet gives the least hold, settle = 8 at 100 kHz
     - wake bench, hold_ripple_mv, at the three corners
   * - W3
     - At every EN rise the output common mode overshoots to 1.23, 1.44 and
       1.57 V at ss_cold, tt and ff_hot, and X follows it through the closed
       switches. The p+ diffusions of X and OUT are then forward-biased into
       the well at VCM by up to 0.76 V for about 10 us.
     - Minor; the hold clears the charge
     - Not fixed. Starting the CMFB before the OTA's output branches would
       limit the overshoot. Run with the output short only
     - wake rows at the three corners; listed as review_wake_forward_bias
       in signoff/pending
   * - W4
     - The inverter MKP and MKN that drives CK sees 1.77, 2.00 and 2.21 V
       from gate to drain at ss_cold, tt and ff_hot for a few ns at the
       opening edge, against the 1.95 V of the kit's 1.8 V devices, through
       CK's coupling.
     - Minor
     - Not fixed
     - listed as review_fsgate_stress in signoff/pending
   * - W5
     - The keeper holds VCM only while the host keeps IBIAS. Without it VCM
       falls to about 0 V within 1 s and X is forward-biased by about 0.3 V
       into the well at VCM. VCM - VPR is back within 2.2 mV once IBIAS
       returns.
     - Limit of use
     - The datasheet requires IBIAS through power-down
     - datasheet, section 5
