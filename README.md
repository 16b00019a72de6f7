# Daula

Daula is a concurrent GNSS low-noise amplifier for SKY130 (1.8 V devices). It takes one 50 ohm antenna input and drives a mixer differentially, amplifying the L2 band (1207.14 to 1227.6 MHz) and the L1 band (1561.098 to 1602 MHz) at the same time, and the L5/E5a band (1166.22 to 1186.68 MHz) with them in the lower passband. A RANGE pin trades about 8 dB of gain for linearity near jammers.

A dual-resonance network matches the lower passband (L5 and L2, 1166.22 to 1227.6 MHz) and L1 at once. One inductively degenerated cascode half (M1, M3) gives OUTN. A second cascoded half (M2, M4) is driven from M1's drain through Cc and gives OUTP, so the circuit works as an active balun and needs no transformer. The technique follows M. Safari, M. Eghtesadi and M. R. Mosavi, "A Concurrent Dual-Band Low Noise Amplifier for GNSS Receivers", Iranian Journal of Electrical & Electronic Engineering, 2016, sections 2.1 to 2.3.

```
                         VDD                              VDD
                          |                                |
    RANGE --[inverter]-- Rb || switch                     Rb || switch
                 |        |                                |
              RANGE_B     Ra                               Ra
                 |        |                                |
                 |  OUTN -+                         OUTP --+
                 |        |                                |
                 |  vc ---M3                        vc ---M4
                 |        | d1                             | d2
 RFIN --L1--pad--Cb--[L2 || C2]--+--M1   d1 --Cc--+-- g2 ---M2
  (board)    |                   |  |             |          |
         diodes, Rdc           Cex  s1         Rb2 to       VSS
                                 |  |          M2 diode
                                 +--+--Ls-- VSS
                   d1 <-- Rbleed <-- VDD
                   g1 <-- Rb1 -- M1 diode <-- pfet mirror <-- IBIAS
                   vc <-- cascode diode over an M2 replica in triode
                          (1.5 kohm between them when RANGE=1)
       EN --[inverter]--> mirror off, vc, g1 and g2 clamped to VSS when EN=0
```

The cascode gate vc comes from a wide-swing replica: a finger of M2 with its gate on M2's bias runs in triode under a diode-connected cascode finger, whose extra Vgs holds d1 and d2 about 0.2 V above M2's saturation voltage at any IBIAS from 80 to 120 uA and at every corner. In RANGE=1 each load's Rb is shorted by its pfet switch, and a switch in the replica column adds 1.5 kohm, which lifts d1 and d2 by IBIAS times 1.5 kohm until the VC copy runs out of headroom at 1.62 V. Near triode, M2's drain sets the third-order intermodulation, and the loads alone do not move that swing.

EN=0 turns the amplifier off: the pfet mirror's gate goes to VDD, a switch in the nfet copy's drain opens, and vc, M1's bias and M2's bias are clamped to VSS, while RANGE keeps driving the load switches. The current from VDD is then at most 16 nA at the locked corners with IBIAS still sunk at 120 uA, and 5 us after EN rises the gain is within 0.0005 dB of its final value with the pin's DC path in place (extracted core, CI run below).

A resistor from VDD to d1 (Rbleed, 1.5 kohm) carries about a quarter of M1's current, so M3 carries less current than M2 and the two run at one gm/ID. Their gm then follow IBIAS and the corners alike, and the amplitude balance stays within 0.5 dB from 80 to 120 uA at every locked corner (schematic and extracted core). Cc is 2.5 pF in three MIM cells against about 0.18 pF of M2's gate and wiring, so the ratio Cc/(Cc + Cg2) barely follows the MIM corner against the gate oxide. Rb2 (449 ohm) sets M2's gate bias and cancels the phase lead of g2 against M4's lag at 1367 MHz, the geometric mean of 1166 and 1602 MHz, so the error stays small at both ends of the three bands. An off nfet on OUTN matches the drain capacitance of M4's wider fingers, and OUTN sits about 90 mV above OUTP at DC. The capacitance-only extraction leaves out M1's gate resistance, so `make size` computes it from the drawn fingers and their gate contacts (4.26 ohm), and lna places it between the match and the core.

L1 is the one part on the board, between the antenna and the RFIN pad, so RFIN of lna is still the antenna port and lna_input places L1 as a lumped coil of Q 15. The pad node carries the pad's met5 plate (a 75 um square, estimated from the kit's extraction figures), one kit diode to each rail (pw2nd_05v5 to VSS and pd2nw_05v5 to VDD, each 18 um2) and a 36 kohm res_high_po that holds the pin at VSS, about 0.1 pF in all. The diodes are sized for a target of 500 V HBM, the level that JEDEC JEP155 (Recommended ESD Target Levels for HBM/MM Qualification) gives for safe handling, with the rail clamp in the chip's pad ring. That rating is a target and is not simulated. Cb's bottom plate faces the tank, and Cb is held small enough that (Rb1 + Rdc) Cb stays under 0.6 us for the turn-on time. `make size` solves the whole ladder (L1, the pad node, Cb, the tank, Ct and Ls) over the capacitor corners and IBIAS from 80 to 120 uA with NF in its cost.

L2 and Ls are lumped models with Q = 15 at both band centres and stay outside the drawn core. Each also has a spiral model and a drawn cell (met5 with a met4 underpass, netlist/spiral_ls.spice and spiral_l2.spice, layout/spiral.py), but their hot Q of 3.4 to 4.3 at 1367 MHz breaks the NF budget, so they are not placed (see the pending list). The spiral model gives these figures on the geometry that `make size` writes, beside the kit's own inductor models driven single-ended in ngspice (`print_quality_table` of scripts/sizing_spiral.py, run once outside CI on 2026-12-24), and each model's SPICE file gives the same L and Q as the Python model to the printed digit at 1367 MHz. doc/coils.rst compares the drawn cells with a field solve.

| coil | source | L (nH) / Q at 1176.45 MHz | 1217 MHz | 1582 MHz |
|---|---|---|---|---|
| Ls, 2 turns of 30 um at 1.6 um, 292.27 um outside | model, 27 C | 1.466 / 4.61 | 1.465 / 4.74 | 1.459 / 5.90 |
| Ls | model, 105 C | 1.480 / 3.78 | 1.479 / 3.88 | 1.471 / 4.79 |
| L2, 2 turns of 30 um at 1.6 um, 211.56 um outside | model, 27 C | 0.761 / 3.66 | 0.760 / 3.76 | 0.753 / 4.70 |
| L2 | model, 105 C | 0.771 / 3.00 | 0.769 / 3.09 | 0.761 / 3.82 |
| sky130_fd_pr__ind_03_90 | kit model | 1.529 / 5.43 | 1.529 / 5.62 | 1.535 / 7.27 |
| sky130_fd_pr__ind_05_125 | kit model | 5.978 / 10.20 | 5.992 / 10.43 | 6.143 / 12.07 |
| sky130_fd_pr__ind_05_220 | kit model | 11.147 / 12.41 | 11.244 / 12.52 | 12.385 / 12.47 |
 The capacitors are cap_mim_m3_1 and the resistors are res_high_po. The match is never drawn, so each of its MIM cells carries an estimate of its met3 bottom plate to substrate from the kit's Magic extraction figures.

## Ports

| port | direction | use |
|---|---|---|
| RFIN | in | antenna, 50 ohm, through the board coil L1 to the pad. DC-free: keep it within VSS - 0.3 V and VDD + 0.3 V, and block an active antenna's feed on the board |
| OUTP, OUTN | out | differential output, each loaded by the mixer (150 fF) |
| RANGE | in | CMOS level, 0 = high gain, 1 = high linearity |
| EN | in | CMOS level, 1 = on, 0 = off (mirror off, cascode and input gates at VSS) |
| IBIAS | in | reference current sunk by the IP, 100 uA (rows at 80 and 120 uA hold at the four sign-off corners only) |
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |

## Results

Every figure below comes from the CI run on a clean clone of 2026-12-24 at commit f11b4ee, read from the spec table of `signoff run signoff/lna.toml` (build/signoff/lna/spec/values.csv). lna_core is its extracted layout (Magic, capacitance to substrate and between nets), and lna_input (the board coil L1, the pad and lna_match) is its SPICE netlist, with estimated met3 bottom plates on the MIM cells and an estimated met5 pad plate, because the match holds the coils and is never drawn. The sign-off labels each row of this run "met on the schematic", because lna_match has no layout. The bias rows simulate lna_bias with the halves and loads as SPICE. The model rows come from the Python model (daula/model.py) on the same extracted core, and every other row comes from ngspice on the circuit. Gain is the differential output over the available source voltage. Where a cell holds three figures, they are at IBIAS of 80, 100 and 120 uA.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain L5, RANGE=0 (dB) | at least 12 | 25.52 / 26.38 / 27.03 | 26.07 / 26.91 / 27.56 | 23.83 / 24.79 / 25.51 | 25.79 / 26.62 / 27.27 |
| gain L2, RANGE=0 (dB) | at least 12 | 25.03 / 25.91 / 26.58 | 24.53 / 25.43 / 26.13 | 23.61 / 24.57 / 25.29 | 24.21 / 25.10 / 25.79 |
| gain L1, RANGE=0 (dB) | at least 12 | 22.25 / 23.17 / 23.88 | 23.15 / 24.06 / 24.75 | 20.14 / 21.16 / 21.92 | 22.98 / 23.86 / 24.54 |
| S11 in L5, both ranges (dB) | at most -8 | -12.10 / -12.06 / -11.87 | -17.95 / -16.61 / -15.42 | -9.35 / -9.58 / -9.69 | -17.31 / -16.07 / -14.86 |
| S11 in L2 and L1, both ranges (dB) | at most -8 | -12.59 / -14.15 / -15.68 | -10.93 / -12.25 / -13.49 | -12.03 / -12.30 / -12.35 | -10.49 / -11.66 / -12.75 |
| NF L5, RANGE=0 (dB) | at most 5 | 2.51 / 2.37 / 2.27 | 2.42 / 2.31 / 2.23 | 3.11 / 2.90 / 2.75 | 2.40 / 2.30 / 2.23 |
| NF L2, RANGE=0 (dB) | at most 5 | 2.74 / 2.60 / 2.50 | 3.36 / 3.23 / 3.13 | 3.17 / 2.96 / 2.81 | 3.35 / 3.23 / 3.14 |
| NF L1, RANGE=0 (dB) | at most 5 | 3.34 / 3.11 / 2.95 | 2.71 / 2.53 / 2.39 | 4.87 / 4.56 / 4.33 | 2.62 / 2.46 / 2.33 |
| Rollett's K, 0.1 to 6 GHz, both ranges | above 1 | 35.9 | 33.4 | 51.2 | 28.3 |
| two-tone transient gain, RANGE=0 (dB) | at least 12 | 23.36 | 24.31 | 21.26 | 24.10 |
| model IIP3, RANGE=1, L5 (dBm) | at least -8 | -3.69 | -3.84 | -4.31 | -2.19 |
| model IIP3, RANGE=1, L2 (dBm) | at least -8 | -3.41 | -3.00 | -4.16 | -1.49 |
| model IIP3, RANGE=1, L1 (dBm) | at least -8 | -1.41 | -2.01 | -1.49 | -0.48 |
| model gain against the transistors at 1575.42 MHz, worse range (dB) | at most 1 | 0.02 | 0.02 | 0.02 | 0.01 |
| model gain against the transistors in L5, worse range (dB) | at most 1 | 0.02 | 0.02 | 0.02 | 0.02 |
| two-tone IIP3 on the transistors, RANGE=1, L5 (dBm) | at least -8 | -4.14 / -3.56 / -3.21 | -4.48 / -3.67 / -3.15 | -4.89 / -4.39 / -4.17 | -2.47 / -1.36 / -1.59 |
| two-tone IIP3 on the transistors, RANGE=1, L2 (dBm) | at least -8 | -3.81 / -3.27 / -2.93 | -3.45 / -2.82 / -2.36 | -4.74 / -4.24 / -3.99 | -1.30 / -0.67 / -0.98 |
| two-tone IIP3 on the transistors, RANGE=1, L1 (dBm) | at least -8 | -2.07 / -1.51 / -1.10 | -2.92 / -2.09 / -1.46 | -2.37 / -1.87 / -1.53 | -0.58 / 0.18 / 0.18 |
| balance without mismatch, L2 and L1 (dB) | at most 0.5 | 0.41 / 0.25 / 0.26 | 0.13 / 0.06 / 0.06 | 0.34 / 0.21 / 0.26 | 0.30 / 0.36 / 0.28 |
| balance without mismatch, L5 (dB) | at most 0.5 | 0.33 / 0.18 / 0.20 | 0.09 / 0.07 / 0.01 | 0.24 / 0.10 / 0.16 | 0.31 / 0.37 / 0.29 |
| phase without mismatch, L2 and L1 (degrees) | at most 4 | 1.62 / 2.02 / 2.28 | 2.21 / 2.00 / 1.99 | 2.18 / 2.60 / 2.91 | 1.86 / 1.77 / 1.82 |
| phase without mismatch, L5 (degrees) | at most 4 | 1.94 / 2.32 / 2.57 | 0.94 / 1.32 / 1.56 | 2.56 / 2.97 / 3.27 | 1.54 / 1.86 / 2.07 |
| \|Delta\|, 0.1 to 6 GHz, both ranges | at most 1 | 0.59 | 0.61 | 0.56 | 0.61 |
| bias copies against IBIAS, lna_bias as SPICE (%) | at most 5 | 2.59 / 2.77 / 3.07 | 2.72 / 2.67 / 2.65 | 1.77 / 1.90 / 2.14 | 3.91 / 4.15 / 4.52 |
| M1 and M2 over saturation, lna_bias as SPICE (mV) | at least 50 | 140 / 164 / 185 | 115 / 134 / 152 | 165 / 182 / 102 | 117 / 136 / 154 |
| current from VDD with EN=0 and 120 uA sunk (nA) | at most 1000 | 2.3 | 0.8 | 16.3 | 1.4 |
| gain error 5 us after EN rises (dB) | at most 0.5 | 0.0002 | 0.0002 | 0.0003 | 0.0005 |
| balance, seeds within 1.5 dB and 10 degrees, L2 and L1 | 38 of 40 | 40 of 40 | 40 of 40 | 40 of 40 (80 uA: 40 of 40) | 40 of 40 |
| balance, seeds within 1.5 dB and 10 degrees, L5 | 38 of 40 | 40 of 40 | 40 of 40 | 40 of 40 | 40 of 40 |
| worst seed amplitude, L2 and L1 (dB) | at most 1.5 | 1.11 | 1.06 | 0.99 (80 uA: 1.46) | 1.04 |
| worst seed amplitude, L5 (dB) | at most 1.5 | 1.05 | 1.02 | 0.90 | 1.04 |
| supply current with IBIAS (mA) | at most 8 at tt | 7.51 | | | |
| range step, L2 and L1 (dB) | 6 to 10 | 7.89 to 8.33 | 7.18 to 7.70 | 7.34 to 7.70 | 7.78 to 8.29 |
| IM3 slope from -35 to -25 dBm, RANGE=1, L2 and L1 (dB/dB) | 2.5 to 3.5 | 2.98 to 3.02 | 2.78 to 2.83 | 2.69 to 2.82 | 2.87 to 2.89 |
| NF stretch (dB) | at most 3 at tt | 2.60 (L2), met, 3.11 (L1), missed | | | |
| notch at 1400 MHz (dB) | at least 10 at tt | 4.45, missed | | | |
| gain from G1 of lna_core alone, extracted (dB) | at least 14 | 19.14 | 20.55 | 17.14 | 19.90 |

The rows of the specification are the gain, S11 and NF in L2 and L1, K, the transient gain, the model IIP3 and gain in L2 and L1, the balance at ss_cold, the supply current and the stretch rows. The others are the project's own, from its design review and from the third band, whose rows take the specification's limits. The balance rows count seeds at every corner, and at ss_hot with 80 uA as well. The last row comes from `signoff run signoff/lna_core.toml` in the same run, whose core bench drives G1 directly, and that sign-off ends SIGNOFF PASS, as does the LNA's. The run took 1771 s on 8 cores and 160 minutes of CPU time (154 user and 6 system). Every row that is missed or not built yet, and every budget or check that is not met, is listed with its reason in signoff/pending, which `make test` prints.

The project's design budgets for the finished LNA are S11 at most -9 dB and NF at most 4.5 dB in every band at every corner and IBIAS extreme. S11 holds it (-9.35 dB at worst, L5 at ss_hot with 80 uA). NF misses it at ss_hot in L1 (4.87 dB at 80 uA and 4.56 dB at 100 uA), under the specification's 5 dB, and that miss is on the pending list. `make size` gives the same picture from the model: worst S11 -9.24 dB and NF 4.74 dB with the pad, and -7.87 dB and 4.78 dB at ss_hot with 80 uA if the pad, its diodes and Rdc are taken out of the same ladder, so the pad's capacitance helps S11 in L5 and costs nothing in NF. L1 ahead of the pad, the lower passband widened to L5 and the third band's S11 cost NF in L1 at ss_hot (3.83 dB at 100 uA before), and the stretch row of 3 dB at typical in L1, met before, is now missed (3.11 dB).

The rows that CI runs at 100 uA alone (stability, the transient, the supply, the turn-on and the model) were last run at 80 and 120 uA before the pad and the third band (at 295605f and d21908d, on the match of that time), and have not been run at those currents on this match.

The model names M2 as the device that sets IM3 in both bands and both ranges at every corner. Its IIP3 lies within 0.81 dB of the two-tone transistor bench at the four corners in both ranges, and its amplitude imbalance within 0.04 dB of the balance bench's worst at each corner (doc/model.rst, written by `make model` from the CI run at fece539, whose model and RANGE=1 figures are the same to 0.01 dB). Those records were made before the pad, L1 on the board and the third band, and have not been made again on this circuit. The faults planted by the sign-off are a coil value entered in the wrong unit (the S11 row fails), Cc wired to OUTN in the layout (LVS fails), and the VC diode's source dropped to VSS in the layout, which lowers d2 by 0.1 V in RANGE=0 and 0.2 V in RANGE=1, leaves M2 near triode and fails the model's IIP3 row in L5 (-8.56 dBm at ss_cold, with -7.12 to -7.74 dBm in L2 at tt, ss_cold and ss_hot, in the first CI run of this circuit). With the pad and the third band, L2's model IIP3 no longer falls below -8 dBm under this fault, so the fault is aimed at the L5 row.

The IP holds no logic beyond the inverters of lna_range and lna_enable, which are drawn in the core and judged by the range, off and turn-on rows and by LVS. So no Icarus reset test, OpenROAD flow, slack row or logic fault applies.

The crossings record below was made before the pad, L1 on the board and the third band, and has not been made again on this circuit (it is on the pending list). At the crossings of process, passives, supply and temperature that the locked corners leave out (doc/crossings.rst, run once with `make crossings` outside CI on 2026-12-24, extracted core, IBIAS 100 uA), every row of the specification is met: NF at most 4.66 dB (ff, 105 C, 1.62 V, high passives), S11 at most -9.48 dB, gain at least 22.30 dB and RANGE=1 IIP3 at least -4.97 dBm. With ff devices and low passives 40 of 40 mismatch seeds stay in the balance window at 1.62 V and 105 C and at 1.98 V and -40 C (worst 1.48 dB). The project's amplitude balance without mismatch misses at one crossing (0.54 dB with ff devices at 1.62 V and 105 C and high passives), and at that crossing alone, run outside the record at 80 and 120 uA on 2026-12-24 (`signoff sim crossings/lna.toml balance --corner ff_cold --at vdd=1.62 --at temp=105 --at ibias_ua=80,120`, extracted core), it is 0.27 and 0.95 dB; it is on the pending list, as is the bias copy at 1.98 V and 105 C (6.6 to 8.3 %, bias bench), a combination that no crossing holds.

## Use

You need ngspice, Magic, netgen and KLayout, the sky130A PDK under `PDK_ROOT`, Python 3.11 with the packages of requirements.txt (gdstk among them), and the `signoff` command. The project's sign-off is `signoff run`, which `make test` calls. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

To run every bench at one condition (the figures and logs go to build/sim/):

```
make sim CORNER=ss VDD=1.62 TEMP=-40 RANGE=0
```

CORNER picks the process (tt, ss, ff, sf or fs), and VDD and TEMP are passed through. The passives follow the locked corners' pairing (high with ss when cold and with ff, low with ss when hot, typical with tt, sf and fs) unless you give `PASSIVES=low`, `high` or `typ`. The noise and supply benches run at the RANGE you give (0 by default). The ac, stability, balance, tran, bias, off and turnon benches always cover both ranges, because their figures name the range or take the worse one. The im3 bench runs RANGE=1, the range that its rows judge, and `make model` runs it in both ranges for the model's records.

To pass the tests and the sign-off, as CI does:

```
make test
```

This runs pytest on the measurement and sizing code, then `signoff run` on every configuration in signoff/, then prints signoff/pending. The layout is drawn first when it is missing.

| target | does |
|---|---|
| make tables | gm/ID, fT and current density of nfet_01v8 and nfet_01v8_lvt at several lengths (tt, 27 C) into build/tables, and doc/gmid.png |
| make size | solves the input ladder (L1 on the board, the pad node with its diodes and Rdc, Cb, the tank, Ct and Ls) and M1's bias from the tables and the core's operating point over the capacitor corners and IBIAS from 80 to 120 uA, prints S11 and NF in the three bands at each corner and IBIAS with and without the pad, the NF split and its items in turn, the balance and Rb2 (centred at 1367 MHz), the spirals' Q against the kit's inductor models and each coil tried on chip, and writes netlist/sizes.spice with M1's fingers and gate resistance, the match, the pad and Rdc, the spirals' geometry and model values, the fingers of M1's diode, M2, the cascodes and the output dummy, the drawn lengths of the core's resistors and the side of Cc's cells. It fails when the model misses the specification's S11 or NF limit, and reports a missed budget |
| make layout | draws lna_core into build/layout/lna_core.gds from the kit's Magic device generators and layout/lna_core.py, writes doc/layout.png, and draws the two spiral cells (`make spirals`, layout/spiral.py) into build/layout/spiral_ls.gds and spiral_l2.gds |
| make sim | every bench at one condition |
| make mc | the balance bench over SEEDS mismatch seeds (40 by default) |
| make crossings | every bench but the whole-circuit transient at the crossings of process, passives, supply and temperature that the locked corners leave out, with IBIAS at 100 uA, and the balance bench over 40 mismatch seeds at the two crossings of ff devices with low passives, written to doc/crossings.rst; it is not part of CI and takes about 45 minutes on 8 cores |
| make test | pytest, sign-off, pending list |
| make datasheet | doc/datasheet.md and its plots from the sign-off run's tables, the model's figures, the core's area and the sweeps of datasheet/lna.toml (gain, NF, S11 and Rollett's K at the four corners). It runs the sign-off first only when its tables are missing, and stops with an error while the model's figures are missing |
| make model | the model bench (daula/model.py) at one condition (CORNER, VDD, TEMP) through crossings/lna.toml, with a table of gain, balance, NF, IIP3 and P1dB for RANGE (both when it is not given), then scripts/model_records.py writes doc/model.rst from the sign-off run's model runs at the four corners (or runs them with `signoff sim` when they are missing) and from im3 runs in both ranges that it makes with `signoff sim`; the records are not part of CI |
| make coils | meshes each drawn spiral with gmsh from its GDS and the kit's metal stack and solves it with Palace (magnetostatic L at two mesh sizes, driven Q at 1176.45, 1217 and 1582 MHz), in a venv of its own from requirements-coils.txt (palace-solver, gmsh), and writes doc/coils.rst; it is not part of CI and takes about 15 minutes on 2 cores |

## Layout

`make layout` draws lna_core (both halves with their mirror devices and the VC replica, the output dummy, the bleed, Cc, the loads, the range switches and inverter, and the bias with its enable, switches, clamps and decoupling MIMs) in 161.3 x 162.6 um (26,226 um2). The devices come from the kit's Magic device generators, built at make time into build/layout/cells, and layout/lna_core.py places them, draws the matching, taps, rings and wiring, and labels every port on metal. Every size is read from the netlists (sizes.spice and the instance lines), so a resize is drawn on the next `make layout`. From top to bottom the core holds the range switches, the load array, half A with the bleed, Cc's three cells and half B, a routing channel, the bias row and the decoupling MIMs.

| matching | how it is drawn |
|---|---|
| M1 and its mirror diode | two equal halves with the diode's two fingers between them, every finger's gate contacted at both ends through a poly strap along each row of gate contacts |
| M2, its mirror diode and the VC replica | two equal halves with a dummy finger at each outer end, and the diode finger and the replica finger (xr2) between them, every finger but the one at each half's inner end contacted at both ends |
| M3 and M1's diode cascode | two halves of M3's 2.5/0.2 um finger in half A's cascode row, with xcas1, one such finger, over M1's diode between them |
| M4, M2's diode cascode and the VC diode | two halves of M4's 4.5/0.2 um finger in half B's cascode row, with xcas2, one such finger, over M2's diode and the VC diode (xd3) over the replica between them |
| output dummy | two halves over M3's halves in half A's ring, finger over finger, with their drains on OUTN's columns, so that both outputs carry nfet drain stripes in a p-tap ring |
| Cc | three cells in a row between the halves, turned so that the met4 strips of their bottom plates run along the top on d1, and with their top plates bridged on g2 |
| bleed | in half A's ring on the side away from Cc, with its d1 end level with the d1 link and its VDD end taken up to the VDD rail in met4 |
| loads | one array of 16 units, mirrored about its centre, with a dummy at each end |
| pfet mirror | 8 rows of 48 fingers, each row ordered ABCD DCBA three times, so the four copies share one centroid |
| nfet reference | 4 rows, each ordered reference, copy, copy, reference |

d1 enters Cc's row from the left and g2 from the right, so every cell sees the same length of wire between the two. Each half sits in its own p-tap ring tied to VSS, and the pfets' n-wells are tied to VDD. The copy switch (xen), the boost switch, the enable inverter's nfet and the three clamps sit in the reference pair's ring, and the mirror's off switch with the enable inverter's pfet in the mirror's ring. EN enters on the left edge below IBIAS. signoff/lna_core.toml signs off the drawn core on its own (DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, and a gain row of the core alone), and signoff/lna.toml simulates every bench of the LNA on that extraction. The coils and the match capacitors stay outside the core. doc/layout.png shows the drawn core. The kit's KLayout deck has no rule for the enclosure of diffusion and tap by their implant (nsd.5a and psd.5a, 0.125 um), so tests/test_layout.py, which `make test` runs, measures it on the drawn core.

layout/spiral.py draws Ls and L2 as square spirals of met5 with the inner end brought out on a met4 underpass through a via4 array, from the geometry that `make size` writes, with pins A (outer end, met5) and B (inner end, met4). Each cell was checked once outside CI on 2026-12-24 with the kit's KLayout deck (one thread) and Magic's DRC, with 0 errors in both. The cells are not placed, and CI draws them but does not check them. layout/drawing.py holds what both layout scripts share (layers, rules, the drawing class and the GDS writer).

## Layout of the project

| folder | contents |
|---|---|
| netlist/ | one subcircuit a file: coil, spiral_ls, spiral_l2, lna_pad, lna_match, lna_input (board coil, match and M1's gate resistance), lna_half_a, lna_half_b, lna_load, lna_range, lna_enable, lna_bias, lna_core, lna, and the generated sizes.spice |
| benches/ | ngspice decks: ac, noise, stability, balance, supply, tran, im3, bias, off, turnon and core, the model's decks in benches/model and the datasheet's sweeps in benches/datasheet |
| daula/ | measurement package (NF, mixed-mode S-parameters and Rollett's K with scikit-rf, balance, tone amplitudes and two-tone intercepts, worst case) and the model of gain, noise and IIP3 |
| scripts/ | tables, sizing (with the ladder, the pad and the spiral model), the crossings run, the field solve of the coils, the model's records and the datasheet |
| layout/ | the gdstk scripts that draw lna_core and the spiral cells, and drawing.py, the layers, rules, drawing class and GDS writer that both share |
| signoff/ | the sign-off configurations of the LNA and of the drawn core, the copy of the locked limits and the pending list |
| crossings/ | the configuration with the crossing corners, used by make sim and make crossings |
| datasheet/ | the configuration with the datasheet's sweeps, used by make datasheet and not by CI |
| tests/ | pytest tests, their decks in tests/cases and the planted faults in tests/faults |
| doc/ | design notes, design review, crossings record, model records, datasheet, plots |

doc/gmid.png is written by scripts/tables.py, doc/layout.png by layout/lna_core.py, doc/crossings.rst by scripts/crossings.py, doc/coils.rst by scripts/coils.py, doc/model.rst by scripts/model_records.py, and doc/datasheet.md with doc/gain_nf.png, doc/s11.png and doc/rollett_k.png by scripts/datasheet.py.
