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

Every figure below is from one run, `signoff run signoff/pocna.toml` (the sign-off of `make test`) on 2026-12-24, on the schematic: the leaf netlists from xschem with kit devices and estimated wire loads, the sequencer acting through ngspice's d_cosim in the wake bench. No layout is drawn, so there is no extracted figure yet, and the Verilog-A model is not built, so there is no model figure. Corners are tt (1.8 V, 27 C), ss_cold and ff_hot; mismatch rows run 10 samples at tt (gain at all three corners), the wake baseline 6. The last line of that run was SIGNOFF OPEN: every failed row is in `signoff/pending`.

| Row | Limit | Worst | At | Range | Status |
|---|---|---|---|---|---|
| Mid-band gain at 1 kHz | 40.2 to 42.2 dB | 40.803 dB | ff_hot | 40.803 to 40.906 | met |
| Mid-band gain, mismatch | 40.2 to 42.2 dB | 40.746 dB | ff_hot sample 4 | 40.746 to 40.931 | met |
| Upper -3 dB corner | at least 6 kHz | 21.84 kHz | ff_hot | 21.84 to 22.62 kHz | met |
| fHP at the trim code nearest 1 Hz | 0.5 to 2 Hz | 0.926 Hz | ff_hot | 0.926 to 0.984 | met |
| fHP trimmed, mismatch | 0.5 to 2 Hz | 0.900 Hz | tt sample 4 | 0.900 to 1.111 | met |
| fHP at the default code, before trim (stretch) | none | | | 0.843 to 1.178 Hz; mismatch 0.697 to 1.391 | measured |
| Input noise, 1 Hz to 10 kHz, estimate with junctions and pseudo-resistor channel noise | at most 7 uVrms | 9.21 uVrms | ff_hot | 5.72 to 9.21 | missed at ff_hot, pending |
| Input noise at typical (stretch) | at most 5 uVrms | 4.21 uVrms | tt | | met |
| Whole-channel gain after wake-up, typical | 40.2 to 42.2 dB | 40.891 dB | tt | | met |
| Whole-channel gain after wake-up | 40.2 to 42.2 dB | 40.807 dB | ff_hot | 40.807 to 40.910 | met |
| Baseline after release | at most 10 mV | 0.013 mV | tt | 0.003 to 0.013 | met |
| Baseline after release, mismatch | at most 10 mV | 3.61 mV | tt sample 4 | 1.39 to 3.61 | met |
| Gain after release against AC | at most 0.5 dB | 0.054 dB | ff_hot | 0.002 to 0.054 | met |
| THD, 8 mVpp at 1 kHz (stretch) | at most 1 % | 9.95 % | ss_cold | 4.76 to 9.95 | missed |
| Active supply current | at most 24 uA | 22.93 uA | tt | | met |
| Power-down supply current | at most 50 nA | 0.27 nA | ff_hot | | met |
| Differential phase margin | at least 60 deg | 91.5 deg | ss_cold | 91.5 to 92.2 | met |
| Common-mode phase margin | at least 45 deg | 54.5 deg | ss_cold | 54.5 to 58.0 | met |
| Output common mode 0.5 ms after a supply ramp | at most 20 mV | 2.53 mV | ss_cold | 1.56 to 2.53 | met |
| Model gain against transistors | at most 0.3 dB | | | | pending: no model |
| Sequencer bench, reset, route, setup, hold | | | | | pending: not built |

Three figures stand beside the table. The noise row is met by .noise, but .noise leaves out most of the pseudo-resistors' channel noise (doc/design_notes.rst). The trim bench adds it from the operating point, which gives 6.86 uVrms at ff_hot and 6.36 uVrms at tt (same run, noise_estimated_uvrms). THD is a stretch row and misses for the cause given in the design notes. At 70 C the drain junction of the DAC sink draws 52 fA from VPR, 30 % of its current at code 0 (same run, vpr_junction_share), which is on the pending list. Runs outside sign-off are recorded in doc/runs/: `make wake-release` (baseline 31.2 mV when the sine starts at release, design review R7) and `make replica` (design review R11).

### Drawn core

The core (OTA, CMFB, capacitor array, four pseudo-resistors with their fast-settle switches) is drawn by the Magic scripts in layout/ and signed off by `signoff run signoff/pocna_core.toml`, which runs DRC, LVS and a capacitance extraction and then the ac and trim benches on the channel with the extracted core. In the run of 2026-12-24, DRC, LVS and extraction passed, and the extracted rows gave a gain of 40.98 to 41.06 dB at the three corners (40.99 to 41.09 dB over 10 mismatch samples at each) and an upper corner of at least 19.4 kHz. The noise estimate misses at ff_hot (9.40 uVrms against 7, extracted), because the LVT fast-settle switch's diffusion on X leaks 0.20 pS at 70 C. Its three recorded attempts are in doc/runs/noise-attempts.txt, and the noise against temperature is in doc/runs/noise-temperature.txt (the limit holds up to about 50 C). The extraction gives C(XP, OUTN) = C(XN, OUTP) = 0.12 fF. The core is 194.8 by 526.1 um. `make crossings` runs the ac, supply, loop and startup benches with the extracted core (the loop bench builds the loop from the leaf schematics) at the crossings of the ranges, which signoff/crossings/crossings.toml adds as corners: ss at 1.98 V and 0 C, ff at 1.62 V and 70 C, and each process with the other extreme of res and cap. In its run of 2026-12-24 every row was met at every crossing. The least gain was 40.90 dB and the least upper corner 16.5 kHz, both at ff with high res and cap, and the least common-mode phase margin was 53.2 degrees at ss, 1.98 V, 0 C (doc/runs/crossings.txt). signoff/pocna.toml still simulates the core's schematic, and the rows of the table above come from it. The noise row is from the run of 2026-12-24 with the thick-oxide pseudo-resistors; the other figures are from the earlier run on the first pseudo-resistor.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog, Python 3 with numpy and scipy, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Set up (the measurement package and its test tools), then netlist, build and run the channel at tt:

    python3 -m pip install -e ".[test]"
    make

The test command, which CI runs, is:

    make test

It netlists the leaf schematics, builds the sequencer, runs the unit tests of the measurement package, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

Runs outside CI, whose results are kept in doc/runs/ or build/:

| Target | What it runs |
|---|---|
| `make wake-release` | the wake bench at tt with the sine started at release (design review R7), recorded in doc/runs/wake-release.txt |
| `make replica` | the replica against the pseudo-resistor at tt, ss_cold and ff_hot (design review R11), recorded in doc/runs/replica.txt |
| `make crossings` | the ac, supply, loop and startup benches at the four crossings of the ranges, recorded in doc/runs/crossings.txt |
| `make blocks` | the block benches in benches/blocks/ at tt, logs in build/blocks/ |
| `make layout` | the core's layout (build/layout/pocna_core.gds) and its schematic for LVS |

## Layout of the repository

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| xschem/    | Leaf schematics, and the script that writes the capacitor array       |
| layout/    | Magic scripts of the drawn core and its blocks                        |
| spice/     | pocna_core and pocna_channel, the levels above the leaves             |
| rtl/       | pocna_wake, the wake-up sequencer                                     |
| benches/   | ngspice decks of the sign-off benches and their Python posts          |
| benches/blocks/ | block benches used while designing, run outside CI               |
| pocna/     | Python measurement package (sine fit, corners, THD, phase margin)     |
| signoff/   | Sign-off configuration, copies of the locked limits, pending list     |
| tests/     | pytest tests, with inputs written here in tests/cases/                |
| doc/       | Design review table, design notes                                     |
