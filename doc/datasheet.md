# Amrova datasheet

Amrova is a 5.9 GHz low-noise amplifier for the receiver of an automotive V2X radio (ITS
band, 5.855 to 5.925 GHz), delivered as a hard block on IHP SG13G2. It is an npn13G2
cascode with inductive emitter degeneration, matched to 50 ohm at both ports, biased by a
delta-Vbe PTAT cell with a start-up branch and a beta-helper mirror that feeds the input
base through an rhigh choke. The three coils are lumped spiral models with Q = 10 at
5.9 GHz and sit outside the drawn core, each against its own pins.

Every figure below names the run that made it and says whether it comes from the extracted
core (Magic's extraction of the drawn layout, capacitance only, inside the IP's SPICE top
level with its coils), the schematic, or the behavioural model. The runs are listed at the
end.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC blocked inside the core, held at vss for DC by 10 kohm |
| rfout | output | RF output, 50 ohm, DC blocked inside the core, held at vss for DC by 10 kohm |
| vcc | supply | 2.25 to 2.75 V |
| vss | ground | ground and substrate; the input's ground return |

rfin and rfout each carry an RF pad outside the drawn core: an 80 um TopMetal2 plate, the
kit's diodevdd_2kv (pin to vcc) and diodevss_2kv (vss to pin) and the 10 kohm rhigh to vss.
The diodes discharge into the supply rails, so the chip must provide the clamp between vcc
and vss. The plate (37.0 fF) is not shielded and reaches vss through the substrate under
it (about 1.56 kohm); the diodes add 51.2 fF at 2.5 V. At 5.9 GHz each pad is 1.6 kohm
beside 57.8 fF, which the match includes (design values of `scripts/gen_params.py`). A
ground shield under the plate would tie it stiffly to vss, and with the package's ground
inductance that loop cut K below 1 (design notes).

The drawn core `lna_core` has the pins rfin, lb1, b1, e1, c2, vl, rfout, vcc and vss. The
coils meet it at lb1 and b1 (Lb), e1 and vss (Le, through the emitter strap) and vl and c2
(Lc).

## Block diagram

```
 vcc ──┬──────────────────────┬──────────── R_D ── vl ──┬── C_D ── local ground
       │                      │                         ├── Lc ‖ R_L ──┐
  ptat_bias ── iref ──> bias_mirror                     │              c2 ── Cout ──┬── rfout
  (delta-Vbe, start-up,  (Qref = Q1/5, helper,          │              │            pad
   vcas below vl) ──vcas─┐ bleed, R1 ─ C_F ─ R2) ──┐    │             Q2 ── vcas (C_cas)
                         │                         │    │              │
 rfin ──┬── Cin ── lb1 ── Lb ── b1 ────────────────┴───────────────── Q1
       pad                                                             e1 ── strap ── Le ── local ground
                                                   local ground ── return ── vss pin
```

## Schematics

The core's three leaves are drawn in xschem; the pictures are xschem's SVG export of the
schematics (no simulation behind them), with the kit symbols' parameter text hidden and
each size given in the note beside its device.

![lna_stage, the cascode with its input and output networks](lna_stage.png)

![ptat_bias, the delta-Vbe cell with its start-up and vcas](ptat_bias.png)

![bias_mirror, the beta-helper mirror and the choke](bias_mirror.png)

## Operating range

| Parameter | Range |
|---|---|
| Supply vcc | 2.25 to 2.75 V |
| Temperature | -40 to 125 C |
| Band | 5.855 to 5.925 GHz (rows hold from 5.85 to 5.925 GHz) |
| Source and load | 50 ohm |
| Input power | up to -20 dBm, the level at which the 1.6 V collector-emitter limit is shown |

The five corners are tt (2.5 V, 27 C), ss_cold (2.25 V, -40 C), ss_hot (2.25 V, 125 C),
ff_cold (2.75 V, -40 C) and ff_hot (2.75 V, 125 C). The kit's passives and HBTs move with
the process (slow transistors with worst-case passives, fast with best-case).

## Performance

Every row of the specification, with the project's own rows after it, from one whole run of
`signoff run signoff/amrova.toml` on a clean clone of this tree (run A in the list at the
end). The configuration simulates the drawn core's extraction wherever the core has a
layout, so the rows that the specification names for the schematic (K, Delta, power and
P1dB) are extracted figures here too; P1dB on the schematic is given under Linearity.
Typical is tt (2.5 V, 27 C); worst is the worst of the five corners, or of the 30
fixed-seed mismatch samples at tt for the mismatch rows, which have no typical of their own.
The table was typed out by `scripts/datasheet_tables.py` from the run's folder.

| Row | Name | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|---|
| Whole circuit, bias included: transient gain of a 5.9 GHz tone at -40 dBm, 50 ohm source and load, typical | function_typical | at least 12 dB | 16.43 dB | 16.43 dB | tt | extracted |
| Whole circuit, bias included: transient gain of a 5.9 GHz tone at -40 dBm, 50 ohm source and load, every corner | function | at least 12 dB | 16.43 dB | 14.926 dB | ss_hot | extracted |
| Largest collector-emitter voltage of any HBT, with a -20 dBm tone at the input (signal swing included) | vce_max | at most 1.6 V | 1.21 V | 1.4747 V | ff_cold pin_dbm=-20 | extracted |
| S21 at 5.9 GHz (extracted, every corner) | s21 | at least 12 dB | 16.43 dB | 14.932 dB | ss_hot | extracted |
| Noise figure at 5.9 GHz from .noise, source referred to 290 K (extracted, every corner) | nf | at most 4 dB | 1.714 dB | 2.7439 dB | ss_hot | extracted |
| Largest S11 from 5.85 to 5.925 GHz (extracted, every corner) | s11 | at most -8 dB | -24.03 dB | -15.056 dB | ss_cold | extracted |
| S12 at 5.9 GHz (extracted, every corner) | s12 | at most -30 dB | -45.11 dB | -44.795 dB | ss_cold | extracted |
| S21 at 5.9 GHz, largest minus smallest from -40 to 125 C at 2.5 V (typical process, extracted) | s21_spread | at most 2.5 dB | 0.6585 dB | 0.65854 dB | tt | extracted |
| Smallest Rollett K from 0.1 to 20 GHz (every corner; must stay above 1) | rollett_k | at least 1 | 12.3 | 11.443 | ff_cold | extracted |
| Largest \|Delta\| of the S-matrix from 0.1 to 20 GHz (every corner; must stay below 1) | delta | at most 1 | 0.9403 | 0.94988 | ff_cold | extracted |
| Supply power with no signal, from a transient, typical, 2.5 V, 27 C | power | at most 22 mW | 18.55 mW | 18.555 mW | tt | extracted |
| Stretch: noise figure at 5.9 GHz at typical | nf_stretch | at most 3 dB | 1.714 dB | 1.7139 dB | tt | extracted |
| Stretch: input 1-dB compression point at 5.9 GHz, typical | ip1db_stretch | at least -20 dBm | -11.87 dBm | -11.868 dBm | tt | extracted |
| Input-stage collector current after a 10 ns and a 1 ms supply ramp from 0 V (the dead bias gives Q1 no base current, so none) | startup | at least 2 mA | 5.927 mA | 3.9246 mA | ss_cold tramp=1e-08 | extracted |
| Phase margin of the beta-helper mirror loop, loaded by the rhigh choke and the input stage | helper_loop_pm | at least 45 deg | 89.17 deg | 85.66 deg | ss_cold | extracted |
| Largest magnitude of the PTAT cell's positive-feedback loop gain, 1 Hz to 100 GHz | ptat_loop_gain | at most -3 dB | -8.78 dB | -8.5 dB | ff_cold | extracted |
| S21 at 5.9 GHz in each of 30 mismatch samples, typical | s21_mismatch | at least 12 dB |  | 16.189 dB | tt sample 15 | extracted |
| Largest in-band S11 in each of 30 mismatch samples, typical | s11_mismatch | at most -8 dB |  | -20.843 dB | tt sample 24 | extracted |
| Noise figure at 5.9 GHz in each of 30 mismatch samples, typical | nf_mismatch | at most 4 dB |  | 1.7349 dB | tt sample 21 | extracted |
| Start-up after both ramps in each of 30 mismatch samples, typical | startup_mismatch | at least 2 mA |  | 5.4196 mA | tt tramp=1e-08 sample 15 | extracted |
| Verilog-A model against the transistor circuit: \|S21 difference\| at 5.9 GHz, every corner | model_s21 | at most 0.5 dB | 0.0029 dB | 0.0352 dB | ff_hot | model against extracted |
| Smallest saturation margin \|Vds\| - Vdsat of the bias's MOS current sources (mirror outputs), operating point | mos_margin | at least 0.1 V | 0.5758 V | 0.1969 V | ss_hot | extracted |
| Largest base-collector forward voltage of any HBT at the operating point | vbc_max | at most 0.3 V | 0 V | 0.114 V | ss_hot | extracted |
| Current of the start-up injector once running, as a share of the current in the PTAT mirror's diode | startup_off | at most 1 % | 0 % | 0 % | tt | extracted |
| Time after a 20 uA, 2 us kick into iref until Q1's current stays within 0.1 % of its operating value | helper_settle | at most 1 us | 0.041 us | 0.089 us | ss_cold | extracted |

NF is a small-signal figure from ngspice's .noise analysis. The bench's source and load
resistors are noiseless and the source is referred to 290 K at every temperature. ngspice
has no periodic noise analysis, so no large-signal or mixing noise is included.
The ip1db_stretch figure is read before the bias has settled, so it is not the CW
compression point (Linearity).

## In the package

The IP's vss reaches the board's ground through the package, and that inductance is in
series with Q1's emitter and with the input's return. The package configuration
(`signoff/package.toml`) joins vss to the bench ground through 100 pH and feeds vcc through
1 nH, at the five corners. From run A (its package part), extracted core:

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21 at 5.9 GHz | at least 12 dB | 13.29 dB | ss_hot |
| Noise figure at 5.9 GHz | at most 4 dB | 2.84 dB | ss_hot |
| Largest S11, 5.85 to 5.925 GHz | at most -8 dB | -13.56 dB | ff_cold |
| Smallest Rollett K, 0.1 to 20 GHz | at least 1 | 1.591 | ff_cold |
| Largest \|Delta\|, 0.1 to 20 GHz | at most 1 | 0.950 | ff_cold |

At tt with 100 pH, S21 is 14.53 dB against 16.43 dB on an ideal ground, and K is 1.96.
`make ground-sweep` runs both package benches from 0 to 500 pH of ground at every corner
(`doc/ground_inductance.md`, run E): every package row holds up to 156 pH at the worst corner,
ff_cold, where K sets the bound (206 pH at tt). A package or a down-bond for vss must stay
below that. S12 is not among these rows, and at ff_cold it rises above the specification's
-30 dB before this bound. The pads' plates are not shielded (Pins): with a shielded plate the
input pad and the shared ground inductance cut K at tt to 0.785 with 100 pH.

## Figure of merit

The figure of merit of the reference on spiral inductors (RF Circuit Design Aspects of
Spiral Inductors on Silicon, Section III) is G / ((F - 1) P), with the gain G and the noise
factor F as linear power ratios and the supply power P in mW. That section reports a 5.8 GHz
SiGe LNA of this topology with a simulated figure of merit of 0.75 per mW with Q = 8 coils
and 1.2 per mW with Q = 40. The value calculated and measured for the fabricated part (Q = 10
coils) is not readable in the copy at hand, so it is not quoted here.

From run A (S21 from the sp bench, NF from the noise bench, and P the supply power with no
signal from the tran bench at each corner):

| Corner | S21 (dB) | NF (dB) | P (mW) | G / ((F - 1) P) (1/mW) |
|---|---|---|---|---|
| tt | 16.43 | 1.71 | 18.55 | 4.90 |
| ss_cold | 15.72 | 1.33 | 11.19 | 9.31 |
| ss_hot | 14.93 | 2.74 | 20.57 | 1.72 |
| ff_cold | 17.66 | 1.16 | 18.24 | 10.43 |
| ff_hot | 16.72 | 2.37 | 30.77 | 2.10 |

At typical the figure of merit is 4.90 per mW, and at the worst corner (ss_hot, where NF is
highest) 1.72 per mW, against the published 0.75 (Q = 8) and 1.2 (Q = 40) per mW. Note that
the published part is a 0.5 um SiGe process, so the comparison shows the process as much
as the design.

The same circuit with the coils' series resistance cut to a quarter (Q about 40) reads
S21 16.96 dB and NF 1.36 dB at tt, a figure of merit of 7.26 per mW, 1.48 times
its value with Q = 10 (the published part gained 1.6 times between Q = 8 and Q = 40). Run B, coil_q bench at
tt, extracted core.

## Supply split and HBT breakdown

The npn13G2's BVceo is 1.4 to 1.6 V (the model card sets vce_max = 1.6 V), while the
supply reaches 2.75 V and BVcbo is 3.8 to 4.8 V. No single HBT can stand across the supply,
so the cascode splits it, and each device is held below 1.6 V with its signal swing. The
stage runs from vl, which lies below vcc by the PTAT bias current's drop across R_D (rppd,
decoupled by C_D). That drop grows with temperature, from about 0.3 V at -40 C to 0.52 V at
125 C, as the Vbe that the stage needs falls. The PTAT cell sets the cascode base vcas 0.1
to 0.26 V below vl. Q2's collector sits near vl, because the Lc coil carries its DC, and its
emitter one Vbe below vcas, so Q2 holds vl - vcas + Vbe, about 1.05 V at every corner. Q1
takes the rest: vcc less R_D's drop, less vl - vcas, less Q2's Vbe. Q1's collector-emitter
voltage is therefore largest at 2.75 V and -40 C, where R_D drops least. The bias HBTs (the
PTAT cell's xN side, Qref and the beta helper) have their own branches below vcc, held
under 1.6 V by series rppd and level shifts.

At the operating point with no signal (run A, margins bench, which reads the nodes of the
extracted core):

| Corner | vcc - vl, R_D's drop (V) | vl - vcas (V) |
|---|---|---|
| tt | 0.378 | 0.140 |
| ss_cold | 0.272 | 0.105 |
| ss_hot | 0.517 | 0.258 |
| ff_cold | 0.308 | 0.096 |
| ff_hot | 0.525 | 0.190 |

With a -20 dBm tone at 5.9 GHz at the input, the largest collector-emitter voltage of each
HBT over the last 20 periods is:

| Corner | Q1 (input) | Q2 (cascode) | xN (PTAT cell) | Qref (mirror) | helper |
|---|---|---|---|---|---|
| tt | 1.169 | 1.051 | 1.027 | 1.210 | 0.964 |
| ss_cold | 1.010 | 1.036 | 0.854 | 1.429 | 0.820 |
| ss_hot | 0.728 | 1.106 | 0.561 | 1.094 | 0.573 |
| ff_cold | 1.475 | 1.058 | 1.448 | 1.375 | 1.347 |
| ff_hot | 1.298 | 1.042 | 1.133 | 0.853 | 1.332 |

The largest is 1.475 V (Q1 at ff_cold), under the 1.6 V limit; the largest of a bias HBT is
1.448 V (xN at ff_cold). Run A, tran bench at each corner with pin_dbm = -20, extracted
core.

These bounds hold once the bias has started. While it starts on a fast supply ramp the drops
carry no current, so the bias HBTs and Q2 see up to nearly the whole supply for a few hundred
nanoseconds, and Q1 carries part of its current above 1.6 V as it turns on. The vce_max row
starts from the bias's operating point and is read 3.6 to 7.0 ns after the tone starts, the
window of the compression points under Linearity. How these voltages move once the bias
follows a steady tone has not been run.

## Coil Q and the emitter degeneration

At 5.9 GHz the input loop (Cin, Lb, Q1's base-emitter capacitance and the emitter
inductance Le) resonates, and its real part is

    Re(Zin) = gm Le / C_be + R(Lb) + R(Le) + rb + re

With the design inputs (gm 0.203 S at 6 mA, C_be 0.574 pF with the added MIM, Le 103.3 pH
with the strap and the return's share) the first term is 36.5 ohm, and the losses add
14.5 ohm (Lb's 9.22 ohm and Le's 0.38 ohm, each omega L / Q at Q = 10, and rb + re about
4.85 ohm), 51.0 ohm in all: the real part that the core must show so that, beside its pad's
1.6 kohm, the input is 50 ohm (`scripts/gen_params.py`, design values). The model bench's fit
of the extracted core at tt in run A reads 45.0 ohm (r_in). Le moves
Re(Zin) by gm / C_be, 0.35 ohm per pH.

The Q = 10 coils cost gain and noise in two ways. Their series resistance is in the input
loop ahead of Q1, so it adds its thermal noise directly, and it takes part of the 50 ohm
that the match needs, so less of it can come from gm Le / C_be. With the coils' resistors
made noiseless and nothing else changed, NF at tt falls from 1.714 dB to
1.322 dB, so the coils' loss costs 0.39 dB of the 1.714 dB. Run B, coil_q bench at tt,
extracted core.

Le is a budget rather than a coil. At 6 mA the input needs 103.3 pH, so the emitter
strap (5.5 pH, measured from the drawn TopMetal2 shapes, fed from its centre) and the ground
return's share (7.5 pH of a 12.6 pH planned bar) are an eighth of it, and the Le coil is the
remaining 90.3 pH. The published part lost its match because its emitter inductance came out at
0.23 nH instead of 0.37 nH, 38 % short. The sweep below scales the Le coil alone from
-60 % to +40 % with the strap and return unchanged. S11 stays at or below -8 dB over the
whole sweep (-10.86 dB at worst, at -60 %), the published error (-38 % of the whole
emitter inductance, about -43 % of this coil) included.

| Coil error (%) | Coil (pH) | Le with wiring (pH) | Largest S11 in band (dB) | S21 (dB) | NF (dB) |
|---|---|---|---|---|---|
| -60 | 36.1 | 49.1 | -10.86 | 18.32 | 1.694 |
| -50 | 45.2 | 58.2 | -12.33 | 17.98 | 1.697 |
| -40 | 54.2 | 67.2 | -13.95 | 17.65 | 1.700 |
| -30 | 63.2 | 76.2 | -15.79 | 17.33 | 1.703 |
| -20 | 72.2 | 85.2 | -17.93 | 17.02 | 1.706 |
| -10 | 81.3 | 94.3 | -20.57 | 16.72 | 1.710 |
| 0 | 90.3 | 103.3 | -24.03 | 16.43 | 1.714 |
| +10 | 99.3 | 112.3 | -28.79 | 16.15 | 1.718 |
| +20 | 108.4 | 121.4 | -34.04 | 15.88 | 1.722 |
| +30 | 117.4 | 130.4 | -30.52 | 15.62 | 1.726 |
| +40 | 126.4 | 139.4 | -25.92 | 15.36 | 1.731 |

Run B, le_error bench at tt, extracted core.

![S11, S21 and NF against the Le coil's error](le_error.png)

## Linearity

| Figure | Value | Source |
|---|---|---|
| Input 1-dB compression, tt | -12.00 dBm | schematic (p1db at tt, --schematic; run B) |
| Input 1-dB compression, tt | -11.87 dBm | extracted core (p1db at tt; run B) |
| Two-tone IIP3, tt, 5.9 and 5.905 GHz | -4.88 dBm | behavioural model (make iip3; run D) |

Both compression points are read from 3.6 to 7.0 ns after the tone starts (the p1db bench's
last 20 periods of an 8 ns run whose tone starts at 1 ns), before the bias has settled. With
a steady tone the bias shifts and the stage compresses at a lower input level, so this is not
the CW compression point, and no settled sweep has been run.

The IIP3 is the behavioural model's. Its cubic term comes from the schematic's compression
sweep at tt, fitted over the points within 0.3 dB of compression (`make cubic`, which writes
`model/amrova_lna_cubic.toml`; run C). The cubic is memoryless, so it leaves out the IM3
that the bias adds when it follows a 5 MHz envelope, and the transistor circuit's IIP3 at
this spacing is lower. The compression is softer than a pure cubic's, so the model's IIP3
lies 7.0 dB above the extracted core's early-read P1dB rather than the 9.6 dB of a pure
cubic. The two-tone record with its slopes and its comparison with sqrt(4/3 |g1/g3|) is in
`doc/iip3.md`: the IM3 slope is 3.000, and the extrapolated intercept is 0.08 dB from the
closed form.

![Gain compression at tt, read 3.6 to 7.0 ns after the tone starts, before the bias has settled](compression.png)

## Behavioural model

`model/amrova_lna.va` is a unilateral two-port compiled by OpenVAF. Its input is the series
loop r_in, l_in and c_in, where l_in is the sum of the Lb coil, the Le coil, the strap and
the return from the circuit's parameter file. A transconductance i = g1 v + g3 v^3 acts on
the voltage v across c_in and drives the collector tank (r_out, c_out and the Lc coil from
the same file), which couples to rfout through c_o. A series noise voltage and a shunt noise
current at rfin, uncorrelated, give the noise figure. Each port carries its pad as a shunt
to vss: the diodes' junctions, the DC-level resistor, and the plate in series with the
substrate under it, from the same file. The `model` bench characterises the
drawn core in the parameter file's coils at each corner, by least squares over 5.5 to
6.3 GHz and from the NF at 50 and 100 ohm, runs the model, and compares it with the IP's own
top level.

From run A, every corner, extracted core against the model; "over the band" is the largest
difference from 5.85 to 5.925 GHz:

| Corner | S21, circuit (dB) | S21, model (dB) | s21_err_db | over the band (dB) | NF, circuit (dB) | NF, model (dB) |
|---|---|---|---|---|---|---|
| tt | 16.435 | 16.438 | 0.003 | 0.012 | 1.714 | 1.734 |
| ss_cold | 15.722 | 15.712 | 0.010 | 0.015 | 1.329 | 1.377 |
| ss_hot | 14.932 | 14.928 | 0.004 | 0.010 | 2.744 | 2.760 |
| ff_cold | 17.659 | 17.667 | 0.008 | 0.013 | 1.161 | 1.196 |
| ff_hot | 16.722 | 16.758 | 0.035 | 0.044 | 2.374 | 2.350 |

The model's NF lies within 0.05 dB of the circuit's (0.048 dB at ss_cold). The core's noise
is fitted without its pads, as an uncorrelated voltage and current, and the pads' noise is
added by the model; where the difference comes from has not been traced. No row bounds the
model's NF.

Because the core is characterised in the coils of the parameter file while the IP's top
level instantiates its own, a coil typed off that file shows up here. The planted fault
that types the Le coil with the whole 103.3 pH target, 13.0 pH over the coil's 90.3 pH,
moves the circuit's S21 away from the model's by 0.32 to 0.49 dB over the five corners
(run A, faults check), under the row's 0.5 dB, so the fault is not caught: since the strap
is fed from its centre (5.5 pH in place of 17.8 pH) the fault is 13.0 pH off, where it was
25.3 pH off and caught. It stays in the configuration as a listed miss in `signoff/pending`.

## Area

The drawn core measures 99,273 um2 (the analog configuration's area check on
`build/layout/lna_core.gds`). The coils lie outside it. Their outer squares, from the coil
generator's geometry, are about 29,700 um2 (Lb, 172.2 um), 37,600 um2 (Lc, 194.0 um) and
2,400 um2 (Le, 48.6 um), some 69,700 um2 in all, an estimate that leaves out the keep-out
space around each spiral and the wiring to the core's pins.

![lna_core, drawn](lna_core_layout.png)

## Plots

S-parameters at the five corners, extracted core:

![S-parameters at the five corners](s_params.png)

S21 peaks near 4.2 GHz (17.62 dB), 1.19 dB above its value at 5.9 GHz at tt. That is not a
mistuning: Im(Zin) crosses zero at about 5.8 GHz, just below the band, where the match puts
it. The input loop's Q is about 1 (its series reactance over the 100 ohm of source and
match), so the loop's current changes little across the plot while the voltage that it
leaves across C_be falls as 1/f, and the gain peaks below the input's resonance. The output
does not hold the gain down below the band either: Lc (111 ohm at 5.9 GHz) beside R_L and
the 50 ohm load (30.7 ohm) makes it a high-pass with its corner near 1.6 GHz. S22 is lowest
near 4.5 GHz. Run B, sp bench at tt, extracted core.

Noise figure against frequency, extracted core:

![NF against frequency](nf.png)

NF is lowest below the band (1.56 dB near 4.1 GHz at tt), as the input's resonance with the
source is broad. Run B, nf_sweep bench at the five corners, extracted core (.noise from 1 to 12 GHz).

## Runs

All runs were made on 2026-12-25 with ngspice 45 (one thread), the IHP SG13G2 kit's models
and fixed seeds.

| Run | Command | Tree | What it gives |
|---|---|---|---|
| A | `signoff run signoff/amrova.toml` within `.ci/run`, on a clean clone | commit 4937e61 | every row, the supply split, the Vce table, the figure of merit, the model's agreement, the faults (extracted core) |
| B | `make datasheet-runs`, then `make plots` | commit 4937e61, with runs C and D's files not yet committed (these benches do not read them) | the plots, the Le error table, coil Q, NF against frequency, P1dB (schematic and extracted) |
| C | `make cubic` (p1db and sp at tt, --schematic) | commit 4937e61 | the model's cubic term, `model/amrova_lna_cubic.toml` |
| D | `make iip3` | commit 4937e61 | the two-tone IIP3 on the model, `doc/iip3.md` |
| E | `make ground-sweep` | commit 6fcd5cb | the package benches from 0 to 500 pH of ground at each corner, `doc/ground_inductance.md` (extracted core) |

Runs C and D rewrote the cubic file and the IIP3 record, committed as 12bd013; run B's plots
are committed with this datasheet. Of what changed after 4937e61, three things touch the
LNA: its leaves were redrawn as schematics with the same netlists, the layout script joined
two vcc Metal2 straps that stood 0.23 um apart (kit rule M2.e), and the startup deck paces
its steps near the bias cell's snap (design notes); runs B to E were not made again. The
whole CI runs on clean clones at commits 5daccdc and c6035dc, their tables typed out again
by `scripts/datasheet_tables.py`, give every line of run A's tables above unchanged but one: the startup row's worst, 3.9246 mA at ss_cold,
is the same on both ramps to the digits printed, and those runs name the 1 ms ramp
(tramp=0.001) where run A names the 10 ns one.
