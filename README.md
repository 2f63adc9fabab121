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

RESULTS_TABLE

## Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog, Python 3 with numpy and scipy, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Set up and run the channel at tt:

    python3 -m pip install -e ".[test]"
    make

The test command, which CI runs, is:

    make test

It netlists the leaf schematics, builds the sequencer, runs the unit tests of the measurement package and then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| xschem/    | Leaf schematics, and the script that writes the capacitor array       |
| spice/     | pocna_core and pocna_channel, the levels above the leaves             |
| rtl/       | pocna_wake, the wake-up sequencer                                     |
| benches/   | ngspice decks of the sign-off benches and their Python posts          |
| benches/blocks/ | block benches used while designing, run outside CI               |
| pocna/     | Python measurement package (sine fit, corners, THD, phase margin)     |
| signoff/   | Sign-off configuration, copies of the locked limits, pending list     |
| tests/     | pytest tests, with inputs written here in tests/cases/                |
| doc/       | Design review table, design notes                                     |
