# Crossings

The five corners pair slow transistors with the low supply and fast ones with the high
supply. The crossings below take the other pairs that the specification's ranges allow,
with the passives against the transistors in two of them. Each of the bias's benches ran
once at each crossing, on the schematic (junction areas and estimated wire loads), outside
CI. The tran bench runs its -40 dBm tone and the -20 dBm tone of the Vce row, and the
startup bench the 10 ns ramp only.

| Crossing | Process, passives and HBT | Supply | Temperature |
|---|---|---|---|
| ss_cold_high | ss, wcs, wcs | 2.75 V | -40 C |
| ff_hot_low | ff, bcs, bcs | 2.25 V | 125 C |
| ss_bcs_hot_low | ss, bcs, wcs | 2.25 V | 125 C |
| ff_wcs_cold_high | ff, wcs, bcs | 2.75 V | -40 C |

## Results

| Crossing | Bench | Figure | Value | Limit |
|---|---|---|---|---|
| ss_cold_high | tran | gain, -40 dBm | 16.46 dB | >= 12 dB |
| ss_cold_high | tran | largest Vce, -20 dBm | 1.478 V | <= 1.6 V |
| ss_cold_high | startup | Q1 after a 10 ns ramp | 4.31 mA | >= 2 mA |
| ss_cold_high | loop | helper phase margin | 83.8 deg | >= 45 deg |
| ss_cold_high | loop | PTAT loop gain, largest | -8.72 dB | <= -3 dB |
| ss_cold_high | loop | helper settling | 0.060 us | <= 1 us |
| ss_cold_high | margins | MOS saturation margin | 0.776 V | >= 0.1 V |
| ss_cold_high | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |
| ff_hot_low | tran | gain, -40 dBm | 16.93 dB | >= 12 dB |
| ff_hot_low | tran | largest Vce, -20 dBm | 1.033 V | <= 1.6 V |
| ff_hot_low | startup | Q1 after a 10 ns ramp | 8.69 mA | >= 2 mA |
| ff_hot_low | loop | helper phase margin | 88.6 deg | >= 45 deg |
| ff_hot_low | loop | PTAT loop gain, largest | -8.84 dB | <= -3 dB |
| ff_hot_low | loop | helper settling | 0.037 us | <= 1 us |
| ff_hot_low | margins | MOS saturation margin | 0.422 V | >= 0.1 V |
| ff_hot_low | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |
| ss_bcs_hot_low | tran | gain, -40 dBm | 15.51 dB | >= 12 dB |
| ss_bcs_hot_low | tran | largest Vce, -20 dBm | 1.128 V | <= 1.6 V |
| ss_bcs_hot_low | startup | Q1 after a 10 ns ramp | 8.73 mA | >= 2 mA |
| ss_bcs_hot_low | loop | helper phase margin | 95.7 deg | >= 45 deg |
| ss_bcs_hot_low | loop | PTAT loop gain, largest | -8.70 dB | <= -3 dB |
| ss_bcs_hot_low | loop | helper settling | 0.021 us | <= 1 us |
| ss_bcs_hot_low | margins | MOS saturation margin | 0.211 V | >= 0.1 V |
| ss_bcs_hot_low | margins | largest HBT Vbc | 0.090 V | <= 0.3 V |
| ff_wcs_cold_high | tran | gain, -40 dBm | 17.89 dB | >= 12 dB |
| ff_wcs_cold_high | tran | largest Vce, -20 dBm | 1.480 V | <= 1.6 V |
| ff_wcs_cold_high | startup | Q1 after a 10 ns ramp | 4.72 mA | >= 2 mA |
| ff_wcs_cold_high | loop | helper phase margin | 79.0 deg | >= 45 deg |
| ff_wcs_cold_high | loop | PTAT loop gain, largest | -8.84 dB | <= -3 dB |
| ff_wcs_cold_high | loop | helper settling | 0.067 us | <= 1 us |
| ff_wcs_cold_high | margins | MOS saturation margin | 0.855 V | >= 0.1 V |
| ff_wcs_cold_high | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |

Run: `signoff sim` of each bench at each crossing, one at a time, with `--samples 0`, on
this tree's schematic. The four corners were carried by a configuration of kind models
with the rows above, of which only the failing case is kept.

Every row holds at every crossing after two mends, both in the design notes. The loop
bench stopped at ss_bcs_hot_low: its deck with the PTAT loop broken found no operating
point until it started from the unbroken circuit's. That case stays in CI as the one corner
of the configuration `signoff/crossings.toml`, with the three loop rows, and fails when the
broken decks start without the node sets (checked once by removing them). The xN
transistors of the PTAT cell reached 1.51 V of Vce at ff_wcs_cold_high after MPB was
widened, over the 1.5 V that the design aims at though under the 1.6 V row, and RSA and
RSB were raised to 6.6 kohm. The largest Vce at the crossings is now 1.480 V, the helper at
ff_wcs_cold_high.

Since the core was drawn, `signoff/crossings.toml` lists the drawn core, so CI runs that
crossing's loop rows on the extracted core.

## Extracted core

The same benches ran again at the four crossings on the extracted core of the final design,
after the later changes to the start-up branch (MNI, MPS, MNS), MPI's fingers and the split
PTAT resistors. Every row holds.

| Crossing | Bench | Figure | Value | Limit |
|---|---|---|---|---|
| ss_cold_high | tran | gain, -40 dBm | 16.30 dB | >= 12 dB |
| ss_cold_high | tran | largest Vce, -20 dBm | 1.479 V | <= 1.6 V |
| ss_cold_high | startup | Q1 after a 10 ns ramp | 4.29 mA | >= 2 mA |
| ss_cold_high | loop | helper phase margin | 87.8 deg | >= 45 deg |
| ss_cold_high | loop | PTAT loop gain, largest | -8.72 dB | <= -3 dB |
| ss_cold_high | loop | helper settling | 0.060 us | <= 1 us |
| ss_cold_high | margins | MOS saturation margin | 0.776 V | >= 0.1 V |
| ss_cold_high | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |
| ss_cold_high | margins | start-up injector, share of the diode's current | 0.000 % | <= 1 % |
| ff_hot_low | tran | gain, -40 dBm | 16.82 dB | >= 12 dB |
| ff_hot_low | tran | largest Vce, -20 dBm | 1.031 V | <= 1.6 V |
| ff_hot_low | startup | Q1 after a 10 ns ramp | 8.63 mA | >= 2 mA |
| ff_hot_low | loop | helper phase margin | 96.1 deg | >= 45 deg |
| ff_hot_low | loop | PTAT loop gain, largest | -8.84 dB | <= -3 dB |
| ff_hot_low | loop | helper settling | 0.021 us | <= 1 us |
| ff_hot_low | margins | MOS saturation margin | 0.422 V | >= 0.1 V |
| ff_hot_low | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |
| ff_hot_low | margins | start-up injector, share of the diode's current | 0.000 % | <= 1 % |
| ss_bcs_hot_low | tran | gain, -40 dBm | 15.35 dB | >= 12 dB |
| ss_bcs_hot_low | tran | largest Vce, -20 dBm | 1.126 V | <= 1.6 V |
| ss_bcs_hot_low | startup | Q1 after a 10 ns ramp | 8.68 mA | >= 2 mA |
| ss_bcs_hot_low | loop | helper phase margin | 103.6 deg | >= 45 deg |
| ss_bcs_hot_low | loop | PTAT loop gain, largest | -8.70 dB | <= -3 dB |
| ss_bcs_hot_low | loop | helper settling | 0.021 us | <= 1 us |
| ss_bcs_hot_low | margins | MOS saturation margin | 0.212 V | >= 0.1 V |
| ss_bcs_hot_low | margins | largest HBT Vbc | 0.088 V | <= 0.3 V |
| ss_bcs_hot_low | margins | start-up injector, share of the diode's current | 0.000 % | <= 1 % |
| ff_wcs_cold_high | tran | gain, -40 dBm | 17.82 dB | >= 12 dB |
| ff_wcs_cold_high | tran | largest Vce, -20 dBm | 1.474 V | <= 1.6 V |
| ff_wcs_cold_high | startup | Q1 after a 10 ns ramp | 4.69 mA | >= 2 mA |
| ff_wcs_cold_high | loop | helper phase margin | 84.5 deg | >= 45 deg |
| ff_wcs_cold_high | loop | PTAT loop gain, largest | -8.84 dB | <= -3 dB |
| ff_wcs_cold_high | loop | helper settling | 0.041 us | <= 1 us |
| ff_wcs_cold_high | margins | MOS saturation margin | 0.855 V | >= 0.1 V |
| ff_wcs_cold_high | margins | largest HBT Vbc | 0.000 V | <= 0.3 V |
| ff_wcs_cold_high | margins | start-up injector, share of the diode's current | 0.000 % | <= 1 % |

Run: `make crossings` (`signoff run signoff/crossings/all.toml --only spec`, outside CI),
extracted core, no mismatch.
