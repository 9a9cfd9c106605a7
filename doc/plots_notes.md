# Figures behind the datasheet's plots

Every figure below was read from one run of `signoff sim signoff/datasheet/sweeps.toml BENCH
--corner CORNER` (ngspice 45, one thread, seed 1), made by `make datasheet-runs` into
build/datasheet/BENCH-CORNER. All runs simulate the extracted core except the first
compression run, which simulates the schematic. `make plots` draws the four plots from the
same folders.

| Plot | Contents | Runs | Netlist |
|---|---|---|---|
| doc/s_params.png | S21, S11, S22 from 0.1 to 20 GHz and over 5.85 to 5.925 GHz | sp at tt, ss_cold, ss_hot, ff_cold, ff_hot | extracted |
| doc/nf.png | NF from 1 to 12 GHz | nf_sweep at the five corners | extracted |
| doc/compression.png | transducer gain against available input power at 5.9 GHz | p1db at tt with --schematic, and p1db at tt | schematic and extracted |
| doc/le_error.png | largest in-band S11, S21 and NF against the Le coil's error | le_error at tt | extracted |

## S-parameters at 5.9 GHz

From the sp runs (sp_band.raw, 16 points from 5.85 to 5.925 GHz).

| Corner | S21 (dB) | S11 (dB) | Largest S11 in band (dB) | S22 (dB) | S12 (dB) |
|---|---|---|---|---|---|
| tt | 16.67 | -26.10 | -25.03 | -17.60 | -57.85 |
| ss_cold | 15.97 | -16.16 | -16.02 | -14.85 | -57.27 |
| ss_hot | 15.21 | -17.66 | -17.32 | -14.89 | -56.58 |
| ff_cold | 17.86 | -18.19 | -17.35 | -21.92 | -58.57 |
| ff_hot | 16.99 | -20.61 | -19.61 | -21.93 | -58.27 |

S21 peaks below the band at every corner: 17.76 dB near 4.2 GHz at tt (the wide sweep has
40 points a decade), about 1.1 dB above its value at 5.9 GHz. S22 is lowest near 5 GHz.

## Noise figure

From the nf_sweep runs (.noise, 111 points from 1 to 12 GHz, source referred to 290 K with
noiseless source and load).

| Corner | NF at 5.9 GHz (dB) | Lowest NF (dB) | at (GHz) |
|---|---|---|---|
| tt | 1.53 | 1.42 | 4.3 |
| ss_cold | 1.18 | 1.11 | 4.8 |
| ss_hot | 2.51 | 2.26 | 3.9 |
| ff_cold | 1.01 | 0.93 | 4.2 |
| ff_hot | 2.12 | 1.93 | 3.6 |

## Gain compression

From the p1db runs at tt (13 transient runs from -40 to -10 dBm, 5.9 GHz). The input 1-dB
compression point is -11.98 dBm on the schematic and -11.92 dBm on the extracted core; the
gain at -40 dBm is 16.85 dB and 16.67 dB.

## Error of the Le coil

From the le_error run at tt. The coil's inductance is scaled from -40 % to +40 % of its
76.82 pH while the emitter strap and the ground return keep their values, so the emitter
inductance with its wiring moves from 71.4 to 132.8 pH around 102.1 pH.

| Coil error (%) | Coil (pH) | Le with wiring (pH) | Largest S11 in band (dB) | S21 (dB) | NF (dB) |
|---|---|---|---|---|---|
| -40 | 46.09 | 71.38 | -15.71 | 17.68 | 1.513 |
| -30 | 53.77 | 79.06 | -17.54 | 17.42 | 1.516 |
| -20 | 61.46 | 86.75 | -19.65 | 17.17 | 1.519 |
| -10 | 69.14 | 94.43 | -22.14 | 16.92 | 1.522 |
| 0 | 76.82 | 102.11 | -25.03 | 16.67 | 1.525 |
| +10 | 84.50 | 109.79 | -27.77 | 16.44 | 1.528 |
| +20 | 92.18 | 117.47 | -28.30 | 16.21 | 1.532 |
| +30 | 99.86 | 125.16 | -26.24 | 15.99 | 1.535 |
| +40 | 107.55 | 132.84 | -23.77 | 15.77 | 1.539 |

S11 stays at or below -8 dB over the whole sweep, so the error range that keeps the match is
at least -40 % to +40 % of the coil (-30 % to +30 % of the emitter inductance with its
wiring). The published part's error, 0.23 nH for 0.37 nH, is -38 % of its whole emitter
inductance; the same share of 102.1 pH would need a coil error of about -50 %, outside this
sweep.
