=====================================================
Pocna: neural recording amplifier channel for SKY130
=====================================================

1 Description
=============

Pocna is one channel of a band-pass neural recording amplifier, built as a
hard macro for a wearable multi-channel recording chip in SKY130. The
electrode signal is AC-coupled through C1 = 2.3 pF into a fully differential
folded-cascode OTA with a PMOS input pair. T-type capacitive feedback
(C2 = C3 = 0.2 pF, C4 = 1.6 pF, all cap_mim_m3_1) acts as a 20 fF feedback
capacitor and sets a mid-band gain of 115 (41.2 dB). A differential-difference
pair holds the output common mode at VCM.

Back-to-back thick-oxide PMOS pseudo-resistors of about 8 TOhm, one pair
from each output to its OTA input and one from each T node to VCM, set the
lower corner fHP near 1 Hz. Their gate bias comes from a 4-bit binary current
DAC into a replica of the pseudo-resistor device, scaled from the host's bias
current, with the trim code on pins. A fast-settle switch across every
pseudo-resistor clears the input's DC offset at wake-up. Each switch is a
thick-oxide PMOS that shares the pseudo-resistor's end diffusion, and its
gate is kicked below VSS through a MIM capacitor while fast-settle is
active, so the OTA input carries nothing but two thick-oxide p+ diffusions.
A power-down pin and a synthesised wake-up sequencer let the host
duty-cycle many channels.

The block diagram below shows one side of the core and the blocks around it.

::

    electrode model        one side of pocna_core; the other side mirrors it
    INP - 10 kOhm - 1 nF - C1 -+------------ PR + FS -------------+-- OUTN -- 2 pF -- VSS
                               |                                  |
                               +-- C2 -- T -- C3 -----------------+
                               |         +-- C4 -- VCM            |
                               |         +-- PR + FS -- VCM       |
                               +-- OTA input            OTA output+   CMFB holds (OUTP+OUTN)/2 at VCM

    IBIAS -- pocna_bias -- OTA and CMFB bias, VCM        TRIM[3:0] -- pocna_gatebias -- VPR
    CLK, PD, SETTLE[5:0] -- pocna_wake -- EN, FS, READY

2 Pins
======

The channel's pins are listed below. Logic levels are CMOS levels of the
supply that drives them.

=========== ========= ================================================================
Pin         Direction Description and levels
=========== ========= ================================================================
VDD, VSS    supply    1.62 V to 1.98 V analog supply and ground
INP, INN    input     Electrode inputs, AC-coupled through C1, DC level set outside
                      the macro (1 TOhm to VSS in every testbench)
OUTP, OUTN  output    Differential output, common mode at VCM (0.70 V at tt), each
                      loaded by up to 2 pF
IBIAS       input     1 uA sourced by the host into the pin, awake and asleep
EN          input     Bias enable from the sequencer, high when awake
FS          input     Fast-settle from the sequencer, high closes the switches
TRIM[3:0]   input     fHP trim code, static, TRIM3 is the most significant bit
=========== ========= ================================================================

The sequencer has a supply of its own (VDDD, equal to VDD at every corner)
and the pins below.

=========== ========= ================================================================
Pin         Direction Description
=========== ========= ================================================================
clk         input     100 kHz from the host
pd          input     Power-down request, asynchronous, high for power-down
settle[5:0] input     Fast-settle hold in clocks, held from release until ready
en, fs      output    To the channel's EN and FS
ready       output    High once fast-settle has opened
=========== ========= ================================================================

3 Characteristics
=================

Every figure in the table below is from ``signoff run`` of
signoff/pocna.toml and signoff/pocna_core.toml on 2026-12-25, except the
trimmed fHP over mismatch, which comes from ``signoff sim`` of the trim bench
at tt on the same design after a fix to the trim post (design notes). Channel
rows simulate the
core pocna_core from its drawn layout, extracted with capacitance only, and
pocna_bias, pocna_gatebias and pocna_fsgate from their schematics, since
those blocks are not drawn. The loop rows assemble the loop from the core's
leaf schematics with the net capacitances of the run's own extraction lumped
to ground, because the probe sits inside the core. Corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, high res and cap) and ff_hot (ff, 1.98 V,
70 C, low res and cap). Mismatch rows run 10 samples (the wake baseline 6)
with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14 14 12

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Mid-band gain at 1 kHz
     - 40.2 to 42.2 dB
     - 41.144 dB
     - ff_hot
     - extracted core
     - met
   * - Mid-band gain, mismatch
     - 40.2 to 42.2 dB
     - 41.128 dB
     - ff_hot sample 7
     - extracted core
     - met
   * - Upper -3 dB corner
     - at least 6 kHz
     - 24.26 kHz
     - ff_hot
     - extracted core
     - met
   * - fHP at the trim code nearest 1 Hz
     - 0.5 to 2 Hz
     - 0.959 Hz
     - tt
     - extracted core
     - met
   * - fHP trimmed, mismatch
     - 0.5 to 2 Hz
     - 0.903 Hz
     - tt sample 1
     - extracted core
     - met
   * - fHP at code 4 before trim (stretch)
     - none
     - 0.557 to 0.903 Hz
     - all runs
     - extracted core
     - measured
   * - Input noise, 1 Hz to 10 kHz, electrode included
     - at most 7 uVrms
     - 6.85 uVrms
     - ff_hot
     - extracted core, estimate
     - met
   * - Input noise as above at ff, 1.62 V, 70 C
     - at most 7 uVrms
     - 6.79 uVrms
     - ff_hot at 1.62 V
     - extracted core, estimate
     - met
   * - Input noise at typical (stretch)
     - at most 5 uVrms
     - 5.59 uVrms
     - tt
     - extracted core, estimate
     - missed
   * - Whole-channel gain after wake-up
     - 40.2 to 42.2 dB
     - 41.150 dB
     - ff_hot
     - extracted core
     - met
   * - Baseline 0.25 to 1.25 ms after release
     - at most 10 mV
     - 0.057 mV
     - ff_hot
     - extracted core
     - met
   * - Baseline after release, mismatch
     - at most 10 mV
     - 1.10 mV
     - tt sample 2
     - extracted core
     - met
   * - Gain after release against AC
     - at most 0.5 dB
     - 0.006 dB
     - ff_hot
     - extracted core
     - met
   * - THD, 8 mVpp at 1 kHz, default code 4 (stretch)
     - at most 1 %
     - 4.33 %
     - ss_cold
     - extracted core
     - missed
   * - Active supply current, VDD pin; the host's 1 uA into IBIAS is not in it
     - at most 24 uA
     - 22.68 uA
     - tt
     - extracted core
     - met
   * - Power-down supply current, VDD pin; the host's 1 uA into IBIAS, which must keep flowing through power-down, is not in it
     - at most 50 nA
     - 0.33 nA
     - ff_hot
     - extracted core
     - met
   * - Differential phase margin
     - at least 60 deg
     - 91.0 deg
     - ss_cold
     - schematic loop
     - met
   * - Common-mode phase margin
     - at least 45 deg
     - 53.5 deg
     - tt
     - schematic loop
     - met
   * - Output common mode 0.5 ms after a supply ramp
     - at most 20 mV
     - 1.25 mV
     - ff_hot
     - extracted core
     - met
   * - Model's 1 kHz gain against the transistors
     - at most 0.3 dB
     - 0.045 dB
     - ff_hot
     - model
     - met
   * - Sequencer testbench failures
     - 0
     - 0
     - Icarus
     - RTL
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus
     - RTL
     - met
   * - Violations after detailed routing
     - 0
     - 0
     - flow
     - routed sequencer
     - met
   * - Worst setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 5998.1 ns
     - flow
     - routed sequencer
     - met
   * - Worst hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.203 ns
     - flow
     - routed sequencer
     - met
   * - Core area (stretch)
     - at most 20,000 um2
     - 106,306 um2
     - pocna_core
     - layout
     - missed

The noise row is met at every corner and at ff, 1.62 V, 70 C. Its make-up
at ff_hot is given in section 6. The stretch rows for typical noise, THD and
area are missed and listed in signoff/pending.

The sleep current of an array of channels is the power-down row plus the
1 uA into IBIAS of each channel.

The THD row runs at the default code 4. THD rises with the code, because the
feedback pseudo-resistor conducts more, so at the code nearest 1 Hz, where
the channel is used after trim, it is higher and misses 1 % at tt as well.
The figures below come from the thd bench with its trim pins set to the
corner's trimmed code (ngspice on copies of the sign-off run's decks,
extracted core, 2026-12-25).

======= ============ ============== ============
Corner  THD, code 4  Trimmed code   THD there
======= ============ ============== ============
tt      0.85 %       6              1.15 %
ss_cold 4.33 %       8              5.39 %
ff_hot  0.62 %       6              0.71 %
======= ============ ============== ============

4 Typical curves
================

The curves below are drawn by ``make curves`` (doc/plots.py) from the
sign-off run of 2026-12-25, with the trim bench's mismatch samples from its
rerun, and, for the record, from ``make record``.

.. image:: response.png

The differential response at the default code 4 is 41.20 dB at 1 kHz (tt)
and falls to -3 dB at 24.3 to 25.6 kHz over the three corners.

.. image:: trim.png

fHP rises with the trim code at every corner. The right panel gives fHP at
code 4 and at the code nearest 1 Hz for the three corners, ff at 1.62 V and
the ten mismatch samples at tt.

.. image:: noise.png

The input-referred density of the transistors is that of ``.noise``, which
gives the pseudo-resistors a small part of their channel noise and the
junctions no shot noise. The model's curve adds both, as the trim bench's
estimate does.

.. image:: wake.png

The wake-up at tt is shown above with the sequencer acting. The closed
switches tie each OTA input to its output until fs falls, 95 us after release, and
the 1 kHz tone is at its full gain in the fit window.

5 Power-down and wake-up
========================

While pd is high, en is low, fs is high and ready is low, without a clock.
The host's bias current then flows through a copy of the VCM diode, which
holds VCM near its awake value, so the wells of the pseudo-resistors do not
collapse during a sleep. The host must keep IBIAS flowing through power-down
(the IBIAS pin sits near 0.7 V). Without it VCM falls to about 0 V within a
second, and the OTA inputs are forward-biased by about 0.3 V into their well.
The channel's own supply current in power-down is given in section 3.

The sequencer's timing against the first rising clock edge
that finds pd low (E1) is given below; the testbench checks it edge by edge.

====== ========= ====================== ============
settle en rises  fs falls               ready rises
====== ========= ====================== ============
0      E2        E2, together with en   E3
1      E2        E3                     E4
N      E2        E(2+N)                 E(3+N)
====== ========= ====================== ============

At 100 kHz en rises 10 to 20 us after release. A release on a clock edge may
take that edge or the next. The wake bench uses settle = 8, so the fit window
of 0.25 to 1.25 ms after release follows the fast-settle edge by 0.15 ms.
The wake rows are signed off with settle = 8, and a shorter setting is not
recommended. The loop through the closed switches rings after en rises, and
at ss_cold a hold of 40 us leaves 5.1 mV of baseline where 80 us leaves
0.05 mV (design review W2). Holds between the two were not run. The hold also stores
the OTA's offset on the input capacitors, so the baseline after release is
about the offset itself, not 115 times it.

During power-down and fast-settle the gate bias holds VCM - VPR on the
replica's gates and a 4 pF MIM capacitor, so fHP comes back at its trimmed
value. ``make settling`` (doc/runs/settling.txt, 2026-12-25) gives the error
of VCM - VPR 1 ms after release in the table below, against a goal of 5 mV.

======= ================== ================= ===========================
Corner  After 10 ms asleep After 1 s asleep  Cold start to within 5 mV
======= ================== ================= ===========================
tt      -1.40 mV           -1.95 mV          2.52 s
ss_cold -1.08 mV           -2.60 mV          4.34 s
ff_hot  -0.37 mV           -2.06 mV          0.96 s
======= ================== ================= ===========================

The same record gives VCM and the channel after the 1 s sleep in the table
below. The baseline and gain come from the wake bench's sine fit 0.25 to
1.25 ms after release, on the nominal die.

======= ===================== =============== =================
Corner  VCM at release        Baseline error  Gain error
======= ===================== =============== =================
tt      +0.13 mV from awake   0.011 mV        0.002 dB
ss_cold +4.55 mV from awake   0.005 mV        0.004 dB
ff_hot  -4.29 mV from awake   0.038 mV        0.007 dB
======= ===================== =============== =================

The following limits of use apply.

* The first wake after power-up takes seconds, because the DAC charges the
  hold capacitor at its sub-pA current.
* A trim code changed during power-down keeps the old code's gate drive
  through the hold. It settles about 0.3 s after the next release.
* At ff_hot the hold keeps VCM - VPR within 5 mV for sleeps up to about 3 s.
  A 10 s sleep ends 13.7 mV off, mostly through the drain of the LVT device
  MRD on VPR.
* With sleeps of 2 ms the channel must stay awake for at least 8 ms per
  cycle. After 25 such cycles with 9 ms awake VCM - VPR is 4.4 mV off at tt,
  3.7 mV at ss_cold and 2.6 mV at ff_hot, and 4.6 mV at tt with 8 ms awake
  (``make duty-cycle``, doc/runs/duty-cycle.txt, 2026-12-25). Each release
  leaves a residual that the awake loop removes slowly, so with 2 ms awake
  the error reaches 5.7 mV at tt. Longer sleeps were not run in cycles.
* VCM is held only while the host keeps IBIAS flowing.

6 Noise and temperature
=======================

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure is an estimate from ``.noise`` at the trim
code nearest 1 Hz, with two terms added from the same run's operating point:
the pseudo-resistors' channel noise, 4kT G at the pair's conductance, which
the kit's model gives only a small part of, and the shot noise of every
junction on X and T, which ``.noise`` leaves out. Both are referred to the
input through C1 of the simulated capacitor array at the corner (2.30 pF at
tt, 2.63 pF at ss_cold and 1.99 pF at ff_hot), and a T node's terms through
C2 / (C2 + C3 + C4) as well. The junction term (trim bench,
noise_junction_uvrms) is 0.14 uV at tt, 0.02 uV at ss_cold and 2.15 uV at
ff_hot, where the two thick-oxide p+ diffusions on each X conduct 18.9 fS.

The table below splits the estimate at ff_hot by source. It comes from the
trim bench with the core's schematic in place of its layout (``signoff sim``
at ff_hot, 2026-12-25, code 6, fHP 1.07 Hz), because the extracted core has no
inner device names. Its total is 6.98 uVrms, against 6.85 uVrms on the
extracted core, where code 6 gives fHP 1.02 Hz.

=================================== =========== ===============
Source                              Noise       Share of power
=================================== =========== ===============
Pseudo-resistors, channel noise     5.40 uVrms  59.9 %
Input pair M2, M3                   2.83 uVrms  16.4 % (flicker 11.7 %)
Junctions on X and T, shot noise    2.16 uVrms  9.6 %
Electrodes, 2 x 10 kOhm             1.95 uVrms  7.8 %
NMOS sinks M10, M11                 1.31 uVrms  3.5 % (flicker 1.9 %)
Sink resistors R1, R2               0.92 uVrms  1.7 %
NMOS cascodes M8, M9                0.53 uVrms  0.6 %
Top sources M4, M5 and R4, R5       0.47 uVrms  0.5 %
Everything else                     0.09 uVrms  below 0.1 %
=================================== =========== ===============

The noise efficiency factor of the channel, NEF = v_n (2 I / (pi U_T 4kT B))^1/2
with I the active supply current (22.68 uA) and B the band of 1 Hz to
10 kHz, is given below at tt from the sign-off run's trim bench, in which the
electrodes carry 27.2 % of the ``.noise`` power. The pseudo-resistors alone
set a floor of NEF 8.0, so the channel's NEF can fall only through the OTA
and the current.

======================================== =========== =====
Noise taken                              v_n         NEF
======================================== =========== =====
Estimate, electrodes included            5.59 uVrms  10.3
Estimate, electrodes left out            5.28 uVrms  9.7
``.noise`` of the OTA alone              2.97 uVrms  5.4
======================================== =========== =====

``make noise-temperature`` gives the estimate at tt process and 1.8 V
(doc/runs/noise-temperature.txt, 2026-12-25) below. The 7 uVrms limit holds
up to 70 C at both tt and ff process.

=========== ================
Temperature Input noise
=========== ================
27 C        5.59 uVrms
37 C        5.66 uVrms
50 C        6.01 uVrms
70 C        6.43 uVrms
=========== ================

When fast-settle opens, the charge on X is sampled. Its kT/C on about 3.2 pF
appears at the output as about 8 mV rms differential (70 uV referred to the
input). This counts the switches' kT/C alone. The OTA's noise through the
closed switches is frozen at the same edge and is not in it, so the random
baseline is larger. The baseline rows of section 3 hold in the noiseless
transient, which shows neither term; on silicon a wake-up can leave a random
baseline above 10 mV. The input present at the fast-settle edge is frozen on
C1 as well and moves the baseline by 115 times that sample. The wake bench
therefore crosses zero at the edge. With the sine started at release instead,
the baseline error is 32.3 mV at tt (``make wake-release``,
doc/runs/wake-release.txt, 2026-12-25).

7 Verilog-A model
=================

model/pocna_channel.va is a continuous-time model for OpenVAF. It holds the
capacitor network of the core, a transconductance OTA with output
resistance, current limit, output capacitance, soft swing limits and a
common-mode loop, the pseudo-resistor pairs with their large-signal EKV law,
the junctions on X and T, the fast-settle switches, white and flicker noise,
and power-down as a smooth state with a time constant. The model bench
(model/extract.py) takes every parameter at the corner from the block runs
below. The exceptions are the power-down time constant, the width of the logic
thresholds and the stiffness of the swing clamp, which are fixed in the model,
and the common-mode loop's conductance, which is set equal to gm.

============================ ===================================================
Parameter                    Block run
============================ ===================================================
Capacitance matrix           MIM devices and wiring of the extracted core, one
                             MIM device simulated at the corner
gm, isat, ro, c_ota_out      pocna_ota with pocna_cmfb and pocna_bias, outputs
                             held and open-loop with two loads
sv_white, sv_flicker         ``.noise`` of the same open-loop OTA
G0 against code              pocna_pseudores at VPR of pocna_gatebias, 16 codes
v_slope, v_pinch             DC sweep of one pair at the chosen code
Temperature laws             the same runs 20 C away from the corner
idd_on, idd_off              bias, gate bias, OTA and CMFB, awake and asleep
============================ ===================================================

The model bench runs the model and the channel on the same electrodes and
loads at each corner. Its figures in the sign-off run of 2026-12-25 are given
below. The transistors' noise is plain ``.noise``, and so is the model's
column beside it. The worst error of the model's noise density against the
transistors' from 10 Hz to 10 kHz (noise_density_error_pct) is +2.6 %, +2.4 %
and +2.9 % at tt, ss_cold and ff_hot, with the model above.

======= =========== =============== =============== ================= ================
Corner  Gain error  fLP, model /    fHP, model /    Noise, model /    Model noise with
                    transistors     transistors     transistors       PR and junctions
======= =========== =============== =============== ================= ================
tt      0.034 dB    25.35 / 25.57   0.991 / 0.958   3.54 / 3.48 uV    5.58 uV
                    kHz             Hz (code 6)
ss_cold 0.020 dB    24.94 / 25.18   1.008 / 0.991   3.28 / 3.23 uV    5.09 uV
                    kHz             Hz (code 8)
ff_hot  0.045 dB    24.06 / 24.26   1.073 / 1.020   4.01 / 3.92 uV    6.77 uV
                    kHz             Hz (code 6)
======= =========== =============== =============== ================= ================

.. image:: record.png

``make record`` (doc/runs/record.txt, 2026-12-25, tt) records 10 s of a seeded
neural-like signal through the model: a local field potential of 100 uV peak
and 141 spikes of 80 uV, with a 50 mV electrode offset step at 5 s. After the
step the output swings to +1.10 V and -0.14 V within 50 us and is back within
0.1 V after 28 ms. The same step on the transistors over 20 ms gives +1.22 V
and -0.95 V and ends at -0.153 V, against -0.113 V for the model, an rms
difference of 76 mV over the 20 ms. The model's negative swing after the step
is far smaller than the transistors', so its large-signal limits describe the
OTA's small output branches poorly, and the record is good for the recovery
time rather than for the first 2 ms after a step.

8 Sequencer
===========

rtl/pocna_wake.sv is synthesised and routed by the kit's stock OpenROAD flow
on sky130hd with one script (flow/run.py), at the slow corner (ss, 100 C,
1.60 V) and the fast corner (ff, -40 C, 1.95 V), the nearest Liberty views
to the channel's range, with a 5 % derate. It has 56 cells after synthesis on
a die of 46.25 by 46.25 um. The flow's own router and timer give the figures
in section 3.

.. image:: sequencer.png

9 Area
======

The drawn core is 194.8 by 545.7 um (106,306 um2) and the routed sequencer
46.25 by 46.25 um (2,139 um2). The bias, gate-bias and fast-settle gate blocks
are not drawn, so the area of the whole channel is not known. It is at least
the sum of the two, 108,445 um2.

.. image:: layout.png

10 What was not run
===================

* The bias, gate-bias and fast-settle gate blocks are simulated from their
  schematics only.
* The sequencer's layout is checked by the flow's own router and timer only.
  Magic's DRC, signoff's LVS and signoff's timing were not run on it, and the
  flow's ``make lvs`` fails as installed.
* No simulation shows gate or MIM leakage on the held nodes, because the
  kit's models leave both out.
* The random baseline at the fast-settle edge has a hand estimate of the
  switches' kT/C only; the OTA's noise frozen at the same edge was not
  estimated, and no noise transient was run.
* The model's temperature laws come from two temperatures per corner, and its
  pseudo-resistor law is fitted at one code. VCM in power-down is not in the
  model.
* The model's record was compared with the transistors over the 20 ms after
  the step at tt only.
* The noise by source in section 6 was run on the core's schematic, because
  the extracted core has no inner device names.
* Mismatch samples of the wake rows were run at tt (in CI) and at ss_cold
  (0.08 to 0.80 mV, ``signoff sim`` of the wake bench), not at ff_hot.
