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
of the plan and the specification, in which nothing was simulated.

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
       are standard pfet_01v8, because the LVT device conducts 8 pS at zero VSG.
     - trim bench at tt, ss_cold and ff_hot: fhp_code{0,4,15}_hz,
       x_junction_current_code{0,4,15}_fa (net junction current into X),
       vcm_minus_vpr_code{0,4,15}_v. Signoff run of signoff/pocna.toml,
       schematic: fHP 0.29 to 3.43 Hz from code 0 to 15 at ff_hot, junction
       current into X near 3.1e-6 fA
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
       Signoff run of signoff/pocna.toml, schematic: 4.77 uV at tt and
       4.68 uV at ff_hot; the total estimate noise_estimated_uvrms is 6.86 uV
       at ff_hot
   * - R3
     - ngspice's .noise gives junctions no shot noise. A contacted X diffusion at
       70 C would add about 17 uV in silicon.
     - Silicon can miss the noise row while .noise passes it
     - The trim post adds 4kT G0 of every junction on X from the operating point
       and prints it as noise_junction_uvrms beside noise_uvrms
     - trim bench at all three corners, noise_junction_uvrms: 0.02 uV at tt
       and ff_hot (signoff run of signoff/pocna.toml, schematic), since the
       diffusions on X and M are islands enclosed by gates, with no field
       edge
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
       the fast-settle edge. kT/C on 3.2 pF (about 8 mV rms in silicon) is
       stated in the datasheet.
     - wake bench; ``make wake-release`` records the run with the sine started
       at release in doc/runs/wake-release.txt: baseline error 31.2 mV
       against 10 mV at tt, as this finding predicts
   * - R8
     - VPR parked at VCM settles for seconds after power-down.
     - Degrades wake-up, no row sees it
     - Superseded by R15
     - fHP settling runs after 10 ms and 1 s sleeps, outside CI (not built yet)
   * - R9
     - Capacitance from X to OUT adds to the 20 fF of feedback, 0.42 dB for each
       fF.
     - Can fail core_gain once extracted
     - Cb budgeted at 0.3 fF, C3 units and OUT routes kept away from X plates
     - extracted core, C(XP,OUTN) and ac at ss_cold (layout not drawn yet)
   * - R10
     - A linear model cannot record the 50 mV electrode step, which drives
       5.75 V of differential output.
     - The 10 s record would be wrong
     - The model clips at the swing limits and its pseudo-resistor follows the
       DC sweep of pocna_pseudores
     - 20 ms transistor transient of the step against the model (model not
       built yet)
   * - R11
     - A wide, short replica does not track the 0.42 um pseudo-resistor devices.
       K ranges from 51 to 217 over the corners.
     - Blocks fhp_trimmed at ss_cold
     - The replica is built from the pseudo-resistor's own unit device
     - ``make replica`` (benches/replica.sp at tt, ss_cold and ff_hot,
       recorded in doc/runs/replica.txt): tracking ratio 0.71 at tt, 0.69 at
       ss_cold and 0.74 to 0.76 at ff_hot, the same at codes 0, 4 and 15
   * - R12
     - A single-finger replica drain leaks as much as it conducts at 70 C.
     - With R13, blocks fhp_trimmed at ff_hot
     - Drains on VPR are few, long and between gate fingers, with under 10% of
       the replica current in junction leakage at 70 C
     - trim bench at all three corners, vpr_junction_share_code{0,4,15}_pct
       (signoff run of signoff/pocna.toml, schematic): at most 0.4 % at tt
       and ss_cold, but 30 % at code 0 and 7 % at code 4 at ff_hot, almost
       all from the drain junction of the DAC sink, which sits on VPR. The
       GN diodes offset part of it: dac_scaling_error_code0_pct is 22 % at
       ff_hot against 4 % at tt. Codes 0 to 2 miss the aim at 70 C, listed
       as review_vpr_leakage in signoff/pending
   * - R13
     - A middle node between two straight gates keeps 0.42 um of field edge,
       0.68 pS at 70 C, which forces noisier devices.
     - Blocks noise at ff_hot
     - M is an island enclosed by the gates, with no field edge
     - trim bench at ff_hot, m_junction_conductance_code{0,4,15}_ps from the
       operating point: 2e-6 pS, no more than the 1e-18 S gmin that the
       model adds to each of the two junctions on M (signoff run of
       signoff/pocna.toml, schematic)
   * - R14
     - Junctions on X and M multiply the OTA offset by 8 to 15 at 70 C, and the
       output drifts through the wake fit window.
     - Likely blocks wake_baseline_mismatch at ff_hot
     - X enclosed by its gate as well as M
     - wake bench at ff_hot, offset_gain 0.91; its six mismatch samples at
       tt, wake_baseline_mismatch at most 3.61 mV against 10 mV (signoff run
       of signoff/pocna.toml, schematic). Mismatch samples at ff_hot are not
       run.
   * - R15
     - With realistic replica currents VPR settles slowly whatever its
       power-down state, and a VPR parked low leaves fHP near 490 Hz in the
       fit window at ss_cold.
     - Degrades wake_gain margin at ss_cold
     - VPR is held at VCM while fast-settle is closed, so the pseudo-resistors
       are off when it opens and VPR then falls at the DAC current
     - wake bench at ss_cold; settling runs outside CI (not built yet)
   * - S1
     - A trim search that changes the code with alterparam and reset may draw
       new mismatch at every code, so the code nearest 1 Hz could come from
       another die.
     - Would invalidate fhp_trimmed_mismatch
     - The trim bench changes the code with alter on the trim sources, with no
       reset. Its post checks that an input device's threshold is the same at
       all 16 codes and fails otherwise.
     - trim bench, every mismatch sample
   * - S2
     - Noise, bandwidth and gain with mismatch have no run on the extracted
       core. A drawn middle node with field edge would raise the noise at
       ff_hot to about 7.5 uV while the schematic reports 6.3 uV.
     - Could sign off a layout that misses the noise row
     - When the core is drawn, its configuration carries the noise, bandwidth
       and mismatch-gain rows, run on the channel with the extracted core
     - pocna_core configuration (not built yet, listed in signoff/pending)
