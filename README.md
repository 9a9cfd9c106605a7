# Amrova

Amrova is a 5.9 GHz low-noise amplifier for the receiver of an automotive V2X radio
(ITS band, 5.855 to 5.925 GHz), a hard block on IHP SG13G2. It runs from one supply of
2.25 to 2.75 V over -40 to 125 C. The stage is an npn13G2 cascode with inductive emitter
degeneration, matched to 50 ohm at both ports. Its bias is a delta-Vbe PTAT cell with a
start-up branch, and a beta-helper mirror feeds the input base through a split rhigh
choke. The coils are lumped spiral models with Q = 10 at 5.9 GHz and sit outside the drawn
core.

The emitter inductance is a budget rather than a coil. At 6 mA the input needs about
100 pH, so the emitter strap and the ground return are a large share of it.
`scripts/gen_params.py` turns the design inputs in `design/amrova.toml` into one parameter
file, `spice/amrova_params.sp`, holding Le_target from the resonance equation, L_wire
(partial inductance of the planned strap and return) and the coil that makes up the rest.
It fails when L_wire exceeds half of Le_target or the coil falls below the smallest one the
lumped model covers. The return between the local ground of core and coils and the gnd pin
is its own inductor in the netlist, so only the current that really flows in it
degenerates the input.

## Block diagram

```
 vcc ──┬──────────────────────┬──────────── R_D ── vl ──┬── C_D ── local gnd
       │                      │                         ├── Lc ‖ R_L ──┐
  ptat_bias ── iref ──> bias_mirror                     │              c2 ── Cout ── rfout
  (delta-Vbe, start-up,  (Qref = Q1/5, helper,          │              │
   vcas below vl) ──vcas─┐ bleed, R1 ─ C_F ─ R2) ──┐    │             Q2 ── vcas (C_cas)
                         │                         │    │              │
 rfin ── Cin ── lb1 ── Lb ── b1 ───────────────────┴───────────────── Q1
                                                                       e1 ── strap ── Le ── local gnd
                                                   local gnd ── return ── gnd pin
```

| Cell | Kind | Ports |
|---|---|---|
| `lna_stage` | xschem leaf, `cells/lna_stage.sch` | rfin lb1 b1 e1 c2 vl rfout vcas vcc gnd |
| `ptat_bias` | xschem leaf, `cells/ptat_bias.sch` | iref vcas vl vcc gnd |
| `bias_mirror` | xschem leaf, `cells/bias_mirror.sch` | iref b1 vcc gnd |
| `lna_core` | SPICE, `spice/lna_core.sp` | rfin lb1 b1 e1 c2 vl rfout vcc gnd |
| `coil` | SPICE, `spice/coil.sp` | a b gnd |
| `amrova` | SPICE, `spice/amrova.sp` | rfin rfout vcc gnd |

The two bias schematics are typed out by `cells/bias_cells.py` from its device lists; the
stage schematic is hand-written.

## Results

All figures are from the schematic (junction areas from the kit's models, estimated wire
loads), simulated by `signoff run signoff/amrova.toml` on this tree. Nothing is drawn or
extracted yet. Typical is tt, 2.5 V, 27 C; worst is the worst of the five corners; the
mismatch rows use 30 fixed-seed samples at tt.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Transient gain, -40 dBm at 5.9 GHz | >= 12 dB | 16.80 dB | 15.23 dB (ss_hot) |
| S21 at 5.9 GHz | >= 12 dB | 16.80 dB | 15.24 dB (ss_hot) |
| NF at 5.9 GHz, .noise, 290 K source | <= 4.0 dB | 1.47 dB | 2.42 dB (ss_hot) |
| S11, 5.85 to 5.925 GHz | <= -8 dB | -24.5 dB | -14.2 dB (ff_cold) |
| S12 at 5.9 GHz | <= -30 dB | -68.4 dB | -66.2 dB (ss_hot) |
| Rollett K, 0.1 to 20 GHz | > 1 | 19.9 | 9.1 (ff_cold) |
| abs(Delta), 0.1 to 20 GHz | < 1 | 0.962 | 0.975 (ff_cold) |
| S21 spread, -40 to 125 C at 2.5 V | <= 2.5 dB | 0.54 dB | |
| Largest Vce of any HBT, -20 dBm | <= 1.6 V | 1.26 V | 1.47 V (ss_cold) |
| Supply power, no signal | <= 22 mW | 18.27 mW | |
| Q1 current after 10 ns and 1 ms ramps | >= 2 mA | 5.86 mA | 3.78 mA (ss_cold) |
| Helper loop phase margin | >= 45 deg | 84.9 deg | 83.6 deg (ss_cold) |
| PTAT loop gain, largest | <= -3 dB | -8.8 dB | -8.5 dB (ff_cold) |
| S21, 30 mismatch samples | >= 12 dB | | 16.57 dB |
| S11, 30 mismatch samples | <= -8 dB | | -20.1 dB |
| NF, 30 mismatch samples | <= 4.0 dB | | 1.49 dB |
| Q1 current after both ramps, 30 mismatch samples | >= 2 mA | | 5.39 mA |
| Stretch: NF at tt | <= 3.0 dB | 1.47 dB | |
| Stretch: input P1dB at tt | >= -20 dBm | -11.8 dBm | |
| Model against transistors, S21 | <= 0.5 dB | not built | |

NF is a small-signal figure from ngspice's .noise, with the bench's source and load
resistors noiseless and the source referred to 290 K at every temperature.

What is not met or not built stands in `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the project's root:

```
make sim     # project venv if missing, netlists, each bench once at tt, and the results table
make check   # what CI runs: build, pytest, then signoff run on every configuration
```

`make check` needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45,
xschem, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is
on the pending list. CI is `.ci/run`, which calls `make check` and passes with an empty HOME.
A whole CI run took 312 s on 8 cores (pytest, then `signoff run` with its start-up fault),
measured on a clean clone of this tree.
