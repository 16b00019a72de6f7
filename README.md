# Daula

Daula is a concurrent dual-band GNSS low-noise amplifier for SKY130 (1.8 V devices). It takes one 50 ohm antenna input and drives a mixer differentially, amplifying the L2 band (1207.14 to 1227.6 MHz) and the L1 band (1561.098 to 1602 MHz) at the same time. A RANGE pin trades about 7 dB of gain for linearity near jammers.

A dual-resonance series network matches both bands at once. One inductively degenerated cascode half (M1, M3) gives OUTN. A second cascoded half (M2, M4) is driven from M1's drain through Cc and gives OUTP, so the circuit works as an active balun and needs no transformer. The technique follows M. Safari, M. Eghtesadi and M. R. Mosavi, "A Concurrent Dual-Band Low Noise Amplifier for GNSS Receivers", Iranian Journal of Electrical & Electronic Engineering, 2016, sections 2.1 to 2.3.

```
                         VDD                              VDD
                          |                                |
    RANGE --[inverter]-- Rb || switch                     Rb || switch
                          |                                |
                          Ra                               Ra
                          |                                |
                   OUTN --+                         OUTP --+
                          |                                |
                   vc ---M3                        vc ---M4
                          | d1                             |
 RFIN --Cb--[L2 || C2]--L1--+--M1      d1 --Cc--+-- g2 ---M2
                            |  |                |          |
                          Cex  s1            Rb2 to       VSS
                            |  |             M2 diode
                            +--+--Ls-- VSS
                   g1 <-- Rb1 -- M1 diode <-- IBIAS
```

The coils (L1, L2, Ls) are lumped models with Q = 15 at both band centres and stay outside the drawn core. The capacitors are cap_mim_m3_1 and the loads are res_high_po.

## Ports

| port | direction | use |
|---|---|---|
| RFIN | in | antenna, 50 ohm, DC blocked inside |
| OUTP, OUTN | out | differential output, each loaded by the mixer (150 fF) |
| RANGE | in | CMOS level, 0 = high gain, 1 = high linearity |
| IBIAS | in | reference current sunk by the IP, 100 uA |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |

## Results

All figures below come from the schematic (lna_match and lna_core as SPICE, with junction areas and estimated wire loads), made by `signoff run signoff/lna.toml` in a CI run on a clean clone on 2026-12-23 and read from its spec table (build/signoff/lna/spec/values.csv). The core is not drawn yet, so no figure comes from an extracted layout, and none comes from the model, which is not built yet. Gain is the differential output over the available source voltage.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain L2, RANGE=0 (dB) | at least 12 | 24.4 | 23.3 | 22.9 | 24.0 |
| gain L1, RANGE=0 (dB) | at least 12 | 22.4 | 23.4 | 20.5 | 24.1 |
| S11, both bands and ranges (dB) | at most -8 | -17.9 | -13.0 | -11.4 | -12.1 |
| NF L2, RANGE=0 (dB) | at most 5 | 3.25 | 4.64 | 3.54 | 4.23 |
| NF L1, RANGE=0 (dB) | at most 5 | 3.52 | 3.06 | 4.61 | 2.62 |
| balance, seeds within 1.5 dB and 10 degrees | 38 of 40 at ss_cold | | 40 of 40 | | |
| Rollett's K, 0.1 to 6 GHz, both ranges | above 1 | 24.2 | 22.9 | 36.4 | 16.9 |
| supply current with IBIAS (mA) | at most 8 at tt | 6.33 | | | |
| two-tone transient gain, RANGE=0 (dB) | at least 12 | 22.6 | 23.4 | 20.5 | 24.1 |
| model IIP3, RANGE=1 | at least -8 dBm | not built | | | |
| model gain error at 1575.42 MHz | at most 1 dB | not built | | | |
| NF stretch (dB) | at most 3 at tt | 3.25 (L2), 3.52 (L1), missed | | | |
| notch at 1400 MHz (dB) | at least 10 at tt | 2.31, missed | | | |
| range step (dB) | 6 to 10 | 7.20 to 7.43 | 6.72 to 6.99 | 6.34 to 6.52 | 7.77 to 8.04 |
| balance without mismatch (dB) | at most 0.5 | 0.36 | 0.77, missed | 0.78, missed | 0.57, missed |
| phase without mismatch (degrees) | at most 4 | 3.18 | 2.66 | 4.04, missed | 2.62 |
| stability bench's operating point against the ac fixture (mV) | at most 10 | 0 | 0 | 0 | 0 |

The last four rows are the project's own, from the design review. Every row that is missed or not built yet is listed with its reason in signoff/pending, which `make test` prints.

## Use

You need ngspice, the sky130A PDK under `PDK_ROOT`, Python 3.11 with the packages of requirements.txt, and the `signoff` command. The project's sign-off is `signoff run`, which `make test` calls. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

To run every bench at one condition (the figures and logs go to build/sim/):

```
make sim CORNER=tt VDD=1.8 TEMP=27
```

CORNER, VDD and TEMP select the locked corner with that process and pass the supply and temperature through. The ac, stability, balance and tran benches cover both ranges in each run, and the noise and supply benches run at RANGE=0, so RANGE does not change what `make sim` runs.

To pass the tests and the sign-off, as CI does:

```
make test
```

This runs pytest on the measurement package, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

| target | does |
|---|---|
| make tables | gm/ID, fT and current density of nfet_01v8 and nfet_01v8_lvt at several lengths (tt, 27 C) into build/tables, and doc/gmid.png |
| make size | solves the match and M1's bias from the tables and the core's operating point, prints the S11, NF and balance tables, and writes netlist/sizes.spice |
| make sim | every bench at one condition |
| make mc | the balance bench over SEEDS mismatch seeds (40 by default) |
| make test | pytest, sign-off, pending list |
| make layout, make model, make datasheet | not built yet; each stops with an error |

## Layout of the project

| folder | contents |
|---|---|
| netlist/ | one subcircuit a file: coil, lna_match, lna_half_a, lna_half_b, lna_load, lna_range, lna_bias, lna_core, lna, and the generated sizes.spice |
| benches/ | ngspice decks: ac, noise, stability, balance, supply, tran |
| daula/ | measurement package: NF, mixed-mode S-parameters and Rollett's K with scikit-rf, balance, tone amplitudes, worst case |
| scripts/ | tables and sizing |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests, their decks in tests/cases and the planted faults in tests/faults |
| doc/ | design notes, design review, plots |

doc/gmid.png is written by scripts/tables.py.
