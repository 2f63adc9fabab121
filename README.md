# Pocna

Pocna is one channel of a band-pass neural recording amplifier for SKY130, built as a hard macro for a wearable recording chip. The electrode signal is AC-coupled through C1 = 2.3 pF into a fully differential folded-cascode OTA with T-type capacitive feedback (C2 = C3 = 0.2 pF, C4 = 1.6 pF, all cap_mim_m3_1), which gives the feedback of a 20 fF capacitor and a mid-band gain of 115 (41.2 dB). Back-to-back PMOS pseudo-resistors near 8 TOhm set the lower corner near 1 Hz, trimmed by a 4-bit current DAC. A power-down pin and a wake-up sequencer let the host duty-cycle many channels.

```
 electrode model        one side of pocna_core; the other side mirrors it
 INP - 10 kOhm - 1 nF - C1 -+------------ PR + FS -------------+-- OUTN -- 2 pF -- VSS
                            |                                  |
                            +-- C2 -- T -- C3 -----------------+
                            |         +-- C4 -- VCM            |
                            |         +-- PR + FS -- VCM       |
                            +-- OTA input            OTA output+   CMFB holds (OUTP+OUTN)/2 at VCM

 IBIAS -- pocna_bias -- OTA and CMFB bias, VCM        TRIM[3:0] -- pocna_gatebias -- VPR
 CLK, PD, SETTLE[5:0] -- pocna_wake -- EN, FS, READY
```

## Results

Every figure in the table below is from one run of `signoff run signoff/pocna.toml` on 2026-12-25, except the trimmed fHP over mismatch, which comes from `signoff sim signoff/pocna.toml trim --corner tt` on the same design, after a fix to the trim post at a tie between two codes (design notes). The core pocna_core is its drawn layout, extracted with capacitance only. pocna_bias, pocna_gatebias and pocna_fsgate are not drawn yet and are simulated from their schematics. The loop bench assembles the loop from the core's leaf schematics with the net capacitances of the run's own extraction lumped to ground, because its probe sits inside the core, so its rows are marked schematic. In the wake bench the sequencer acts through ngspice's d_cosim. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). Mismatch rows run 10 samples at tt (the gain at all three corners), the wake baseline 6. `make test` runs the same command in CI, which passes only if its last line and that of `signoff run signoff/pocna_core.toml` are SIGNOFF PASS. The datasheet, doc/datasheet.rst, gives the same figures with the curves, the timing and the limits of use.

| Row | Limit | Worst | At | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| Mid-band gain at 1 kHz | 40.2 to 42.2 dB | 41.144 dB | ff_hot | 41.144 to 41.209 | extracted core | met |
| Mid-band gain, mismatch | 40.2 to 42.2 dB | 41.128 dB | ff_hot sample 7 | 41.128 to 41.217 | extracted core | met |
| Upper -3 dB corner | at least 6 kHz | 24.26 kHz | ff_hot | 24.26 to 25.57 kHz | extracted core | met |
| fHP at the trim code nearest 1 Hz | 0.5 to 2 Hz | 0.959 Hz | tt | 0.959 to 1.020 | extracted core | met |
| fHP trimmed, mismatch | 0.5 to 2 Hz | 0.903 Hz | tt sample 1 | 0.903 to 1.059 | extracted core | met |
| fHP at the default code, before trim (stretch) | none | | | 0.557 to 0.704 Hz; mismatch 0.642 to 0.903 | extracted core | measured |
| Input noise, 1 Hz to 10 kHz, .noise with the junction and pseudo-resistor channel noise added | at most 7 uVrms | 6.85 uVrms | ff_hot | 5.12 to 6.85 | extracted core | met |
| Input noise as above at ff, 1.62 V, 70 C | at most 7 uVrms | 6.79 uVrms | ff_hot at 1.62 V | | extracted core | met |
| Input noise at typical (stretch) | at most 5 uVrms | 5.59 uVrms | tt | | extracted core | missed |
| Whole-channel gain after wake-up, typical | 40.2 to 42.2 dB | 41.205 dB | tt | | extracted core | met |
| Whole-channel gain after wake-up | 40.2 to 42.2 dB | 41.150 dB | ff_hot | 41.150 to 41.213 | extracted core | met |
| Baseline after release | at most 10 mV | 0.057 mV | ff_hot | 0.019 to 0.057 | extracted core | met |
| Baseline after release, mismatch | at most 10 mV | 1.10 mV | tt sample 2 | 0.52 to 1.10 | extracted core | met |
| Gain after release against AC | at most 0.5 dB | 0.006 dB | ff_hot | 0.003 to 0.006 | extracted core | met |
| THD, 8 mVpp at 1 kHz, default code 4 (stretch) | at most 1 % | 4.33 % | ss_cold | 0.62 to 4.33 | extracted core | missed |
| Active supply current, VDD pin; the host's 1 uA into IBIAS is not in it | at most 24 uA | 22.68 uA | tt | | extracted core | met |
| Power-down supply current, VDD pin; the host's 1 uA into IBIAS, which must keep flowing through power-down, is not in it | at most 50 nA | 0.33 nA | ff_hot | | extracted core | met |
| Differential phase margin | at least 60 deg | 91.0 deg | ss_cold | 91.0 to 92.1 | schematic | met |
| Common-mode phase margin | at least 45 deg | 53.5 deg | tt | 53.5 to 53.6 | schematic | met |
| Output common mode 0.5 ms after a supply ramp | at most 20 mV | 1.25 mV | ff_hot | 0.32 to 1.25 | extracted core | met |
| Model's 1 kHz gain against transistors | at most 0.3 dB | 0.045 dB | ff_hot | 0.020 to 0.045 | model | met |
| Sequencer testbench failures | 0 | 0 | Icarus | | RTL | met |
| Unknown sequencer outputs after reset | 0 | 0 | Icarus | | RTL | met |
| Sequencer violations after detailed routing | 0 | 0 | flow | | routed sequencer | met |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | 5998.1 ns | flow | | routed sequencer | met |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | 0.203 ns | flow | | routed sequencer | met |

The noise is met at every corner and at ff, 1.62 V, 70 C. At ff_hot the 6.85 uVrms are .noise of the OTA and electrodes (3.92 uV), the shot noise of the junctions on X and T (2.15 uV, from 18.9 fS of thick-oxide p+ on each X) and the pseudo-resistors' channel noise (5.19 uV), which the trim bench adds because .noise gives junctions no shot noise and the kit's model gives the pseudo-resistors only a small part of theirs (design review L2 and N1). Both added terms are referred to the input through C1 of the simulated capacitor array at the corner, which is 1.99 pF at ff_hot, the kit's low MIM corner (design review N7). The input pair's well is tied to VDD, which keeps its gate capacitance and with it the OTA's share of the noise low enough for that corner. `make noise-temperature` gives the estimate at tt process and 1.8 V against temperature (doc/runs/noise-temperature.txt, 2026-12-25): 5.59, 5.66, 6.01 and 6.43 uVrms at 27, 37, 50 and 70 C. THD is a stretch row, run at the default code 4, and misses for the cause given in the design notes. THD rises with the code, so at the code nearest 1 Hz, where the channel is used after trim, it is higher and misses 1 % at tt as well: 1.15 % at tt and 0.71 % at ff_hot with code 6, 5.39 % at ss_cold with code 8 (thd bench with its trim pins set to that code, ngspice on copies of the sign-off run's decks, extracted core, 2026-12-25). At ff_hot the junctions on the replica's path add up to 68 % of the DAC current at code 0, though the net DAC scaling error is 3.9 % (doc/runs/vpr-leakage-attempts.txt), which is on the pending list.

### Drawn core

![The drawn core](doc/layout.png)

The core (OTA, CMFB, capacitor array, four pseudo-resistors with their fast-settle switches) is drawn by the Magic scripts in layout/ and signed off by `signoff run signoff/pocna_core.toml`, which runs DRC, LVS and a capacitance extraction and then the ac and trim benches on the channel with the extracted core. Each pseudo-resistor and its thick-oxide switch are one straight stripe, so the OTA input X is the one contacted diffusion that the two devices share (ad 0.0609 um2 and pd 0.71 um each). The capacitor array is common centroid in both directions, and the OTA's rows end in dummies. In its run of 2026-12-25 DRC (Magic's full rules and the kit's KLayout deck), LVS and extraction passed, the extracted rows gave a gain of 41.14 to 41.21 dB at the three corners (41.13 to 41.22 dB over 10 mismatch samples at each), an upper corner of at least 24.3 kHz and a noise estimate of at most 6.85 uVrms, and the configuration ended SIGNOFF PASS. The core is 194.8 by 545.7 um (106,306 um2), which misses the 20,000 um2 stretch row core_area. The picture above is rendered by `make doc/layout.png` from the GDS that `make layout` writes.

### Power-down and wake-up

In power-down the host's bias current flows through a copy of the VCM diode, so VCM stays near its awake value and the pseudo-resistors' wells do not collapse during a sleep. The host must keep IBIAS flowing through power-down. The gate bias holds VCM - VPR, the pseudo-resistors' gate drive, on the replica's gates and a 4 pF MIM capacitor through power-down and fast-settle, so fHP is at its trimmed value soon after release. `make settling` (doc/runs/settling.txt, 2026-12-25, extracted core) gives the error of VCM - VPR 1 ms after release below. Through the 1 s sleep VCM stays within 4.6 mV of its awake value at the three corners, and after it the baseline is at most 0.038 mV and the gain within 0.007 dB of its AC value.

| Corner | After a 10 ms sleep | After a 1 s sleep | Cold start to within 5 mV |
|---|---|---|---|
| tt | -1.40 mV | -1.95 mV | 2.52 s |
| ss_cold | -1.08 mV | -2.60 mV | 4.34 s |
| ff_hot | -0.37 mV | -2.06 mV | 0.96 s |

The goal is 5 mV. The first wake after power-up takes seconds, because the DAC charges the hold capacitor at its sub-pA current. A trim code changed during power-down settles about 0.3 s after the next release, and at ff_hot the hold keeps VCM - VPR within 5 mV for sleeps up to about 3 s (design review H4). With 2 ms sleeps the channel must stay awake at least 8 ms per cycle to stay within 5 mV over 25 cycles (`make duty-cycle`, doc/runs/duty-cycle.txt, 2026-12-25). The baseline rows hold in the noiseless transient; on silicon the noise frozen on X when fast-settle opens can leave a random baseline above 10 mV (datasheet, section 6). The wake rows are signed off with settle = 8 at 100 kHz. A shorter setting is not recommended, because the loop through the closed fast-settle switches rings for tens of microseconds after en rises at ss_cold, and a hold of 40 us leaves 5.1 mV of baseline there (design review W2).

### Model and record

The Verilog-A model model/pocna_channel.va takes its parameters at each corner from block runs of the OTA with its CMFB and bias, the pseudo-resistor pair, the gate bias at every code and the capacitors of the extracted core, and the model bench then runs the model and the channel on the same electrodes and loads. In the run of 2026-12-25 its 1 kHz gain was within 0.020 to 0.045 dB of the transistors, its fLP within 1.0 %, and its plain noise at most 2.2 % above theirs, with a worst density error of +2.9 % from 10 Hz to 10 kHz (doc/datasheet.rst, section 7). `make record` (doc/runs/record.txt, 2026-12-25) records 10 s of a seeded neural-like signal through the model with a 50 mV electrode step at 5 s, and compares the 20 ms after the same step with a transistor transient: the output is within 0.1 V again 28 ms after the step, and the model ends the 20 ms at -0.113 V against -0.153 V for the transistors. The model's negative swing just after the step is far smaller than the transistors' (-0.15 V against -0.95 V).

![The 10 s record and the step](doc/record.png)

### Sequencer

The self-checking testbench and the reset test of rtl/pocna_wake.sv run in Icarus as the command bench logic (1853 checks, 0 failures; 5031 output samples after reset, none unknown). flow/run.py takes the sequencer through the kit's stock OpenROAD flow on sky130hd with CORNERS = slow fast and a 5 % derate: 56 cells, a die of 46.25 by 46.25 um, no routing violation, a worst setup slack of 5998.1 ns and a worst hold slack of 0.203 ns (sign-off run of 2026-12-25). The flow's `make lvs` fails as installed and is not run.

### Crossings

`make crossings` runs the ac, supply, loop, startup and trim benches with the extracted core at the crossings of the ranges, which signoff/crossings/crossings.toml adds as corners: ss at 1.98 V and 0 C, ff at 1.62 V and 70 C, and each process with the other extreme of res and cap. In its run of 2026-12-25 every row was met at every crossing. The least gain was 41.09 dB and the least upper corner 20.9 kHz, both at ff with high res and cap, the least common-mode phase margin was 53.0 degrees at ss with low res and cap, and the highest noise estimate was 6.79 uVrms at ff, 1.62 V, 70 C (doc/runs/crossings.txt).

## Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog, OpenVAF for the model, Python 3 with numpy and scipy, Magic for the layout, KLayout's Python module (`$PYTHON_EXE`) for the layout pictures, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer, matplotlib for the datasheet's curves (`pip install -e ".[doc]"`), and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Set up (the measurement package and its test tools), then netlist, build and run the channel at tt:

    python3 -m pip install -e ".[test]"
    make

The test command, which CI runs, is:

    make test

It netlists the leaf schematics, builds the sequencer, the core's layout and the model, runs the unit tests of the measurement package, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

Runs outside CI, whose results are kept in doc/runs/ or build/:

| Target | What it runs |
|---|---|
| `make wake-release` | the wake bench at tt with the sine started at release (design review R7), recorded in doc/runs/wake-release.txt |
| `make replica` | the replica against the pseudo-resistor at tt, ss_cold and ff_hot (design review R11), recorded in doc/runs/replica.txt |
| `make crossings` | the ac, supply, loop, startup and trim benches at the four crossings of the ranges, recorded in doc/runs/crossings.txt |
| `make settling` | VCM - VPR after release from 10 ms and 1 s sleeps and from power-up, at the three corners, recorded in doc/runs/settling.txt |
| `make duty-cycle` | 25 cycles of 2 ms asleep at several awake times and corners (design review H1), recorded in doc/runs/duty-cycle.txt |
| `make noise-temperature` | the noise estimate at tt process and 1.8 V for 27, 37, 50 and 70 C, recorded in doc/runs/noise-temperature.txt |
| `make doc/layout.png` | the picture of the drawn core, rendered with KLayout's Python module |
| `make doc/sequencer.png` | the picture of the routed sequencer, rendered from the flow's final GDS |
| `make record` | the 10 s neural record through the model and the 50 mV electrode step against the transistors at tt (design review R10), recorded in doc/runs/record.txt |
| `make curves` | the datasheet's curves, from the last `signoff run signoff/pocna.toml` (PLOT_RUNS) and `make record` |
| `make flow` | the sequencer through the stock OpenROAD flow, printing violations and slack |
| `make model` | the model compiled by OpenVAF into build/model, for decks run by hand |
| `make blocks` | the block benches in benches/blocks/ at tt, logs in build/blocks/ |
| `make layout` | the core's layout (build/layout/pocna_core.gds) and its schematic for LVS |

## Layout of the repository

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| xschem/    | Leaf schematics, the source of every leaf netlist                     |
| layout/    | Magic scripts of the drawn core and its blocks                        |
| spice/     | pocna_core and pocna_channel, the levels above the leaves             |
| rtl/       | pocna_wake, the wake-up sequencer                                     |
| flow/      | OpenROAD flow settings, constraints and run script of the sequencer   |
| model/     | Verilog-A model of the channel and its parameter extraction           |
| benches/   | ngspice decks of the sign-off benches, their Python posts, the model, record and logic benches, and the sequencer's testbenches in benches/logic/ |
| benches/blocks/ | block benches used while designing, run outside CI               |
| pocna/     | Python measurement package (sine fit, corners, THD, phase margin)     |
| signoff/   | Sign-off configuration, copies of the locked limits, pending list     |
| signoff/crossings/ | Corners at the crossings of the ranges, for `make crossings`   |
| tests/     | pytest tests, inputs written here in tests/cases/, planted faults in tests/faults/ |
| doc/       | Datasheet, design review, design notes, recorded runs in doc/runs/, plots and their script |
