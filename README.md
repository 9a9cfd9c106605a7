# Amrova

Amrova is the receiver front end of an automotive V2X radio on IHP SG13G2: a 5.9 GHz
low-noise amplifier and, behind it on the same die, a zero-IF I/Q downconversion mixer. The
synthesizer beside it delivers a quadrature LO at the channel centre, and I and Q leave as
differential baseband voltages from DC to 5 MHz. The LNA is signed off and drawn; the mixer
is a first cut on schematics, described first here.

## The receiver (first cut)

The LNA's rfout drives the mixer's rfin through a planned TopMetal2 line, without a pad; a
10 kohm rhigh holds that node at vss for DC. The mixer's input is a lumped 1:n balun whose
two MIMs, C_m at rfin and C_s across the secondary, match 50 ohm to the common-base (CB)
pairs within 0.01 dB of the loss bound of a k = 0.7, Q = 10 pair. Each end of the
centre-tapped secondary feeds 43 ohm of rppd (two 86 ohm units) into eight npn13G2, and the
CB collectors of that end form one node, x_p or x_n. Both quads sit on those nodes, the I
quad's bases on the I LO and the Q quad's on the Q LO, so the node's current goes at each
instant to the quad device whose base is highest and each output device conducts for a
quarter of the LO period. I and Q share the input's whole signal and noise. Each quad
position is four Nx = 1 instances, so that the 10 % area draw of each averages, since I/Q
balance is set by the instants at which the four LO phases cross. Each quad takes its LO
through a MIM into 50 ohm terminations to lo_cm, and its collectors drive R_L (750 ohm)
beside C_L to vcc. A delta-Vbe PTAT cell with start-up sets the tail at the centre tap, the
CB bases (v_cb) and lo_cm, which follows the collectors' level less an offset that grows
with the supply.

```
 rfin ─ pad ─ LNA ─ line ─ C_m ─ balun ─┬─ e_p ─ R_E ─ CB (8 x npn13G2) ─ x_p ─┬─ quad I ─ R_L || C_L ─ bbip, bbin
                                        ├─ C_s                                  │
                                        ├─ e_n ─ R_E ─ CB (8 x npn13G2) ─ x_n ─┴─ quad Q ─ R_L || C_L ─ bbqp, bbqn
                                        └─ tap ─ R_tail ─ vss                     (LO I and Q through C_lo,
 mixer_bias: PTAT cell with start-up ─ tap, v_cb, lo_cm                             50 ohm to lo_cm)
```

| Cell | Kind | Ports |
|---|---|---|
| `mixer_cb` | xschem leaf, `cells/mixer_cb.sch` | e_p e_n x_p x_n v_cb vss |
| `mixer_quad` | xschem leaf, `cells/mixer_quad.sch`, instanced for I and Q | x_p x_n lop lon bbp bbn lo_cm vcc vss |
| `mixer_bias` | xschem leaf, `cells/mixer_bias.sch` | tap v_cb lo_cm vcc vss |
| `mixer_core` | SPICE, `spice/mixer_core.sp` | e_p e_n tap loip loin loqp loqn bbip bbin bbqp bbqn vcc vss |
| `mixer_input` | SPICE, `spice/mixer_input.sp`: the balun (`spice/balun.sp`, values from `scripts/gen_balun.py`) and its two MIMs | rfin s_p s_n tap vss |
| `amrova_mixer` | SPICE, `spice/amrova_mixer.sp` | rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss |
| `amrova_rx` | SPICE, `spice/amrova_rx.sp`: the LNA with its input pad, the line and the mixer | rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss |

The three mixer leaves are drawn in xschem as schematics (`doc/mixer_cb.png`,
`doc/mixer_quad.png` and `doc/mixer_bias.png`, exported from xschem).

![mixer_cb](doc/mixer_cb.png)

![mixer_quad](doc/mixer_quad.png)

![mixer_bias](doc/mixer_bias.png)

The mixer's conversion gain (CG) has one definition in every bench: the differential
baseband amplitude at the IF over the RF amplitude at the mixer's own rfin. The DSB NF is
an estimate from .noise with the LO frozen at 128 phases and each output held at its
average level, since ngspice has no periodic noise analysis; the receiver's NF is Friis of
the LNA in its package (100 pH of ground, 1 nH on vcc) and that estimate at the same
corner. The transient benches read 80 ns of settling and a quarter IF period (125 ns) at
20 points a LO period by a least-squares fit at the known tones.

Every figure below comes from `signoff run signoff/amrova_mixer.toml` on this tree at
commit e50ba0c (run M): the mixer's leaves as schematics, the LNA's core as extracted. The
noise figures are estimates from .noise. Typical is tt, 2.5 V, 27 C; worst is the worst of
the five corners, or of 30 fixed-seed mismatch samples at tt.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Receiver gain, LNA rfin to I and Q, -60 dBm at f_LO + 2 MHz | >= 25 dB | 31.74 dB | 29.99 dB (ss_hot) |
| Receiver NF, LNA in its package and mixer, estimate | <= 4.0 dB | 2.34 dB | 3.82 dB (ss_hot) |
| Mixer CG against the RF at its rfin, -40 dBm | >= 10 dB | 15.52 dB | 14.65 dB (ss_hot) |
| Mixer DSB NF at 50 ohm, estimate | <= 12 dB | 8.67 dB | 10.87 dB (ss_hot) |
| S11 at the mixer's rfin, 5.85 to 5.925 GHz | <= -10 dB | -31.4 dB | -19.3 dB (ff_cold) |
| IIP3 at the mixer's rfin, two tones | >= 0 dBm | +4.55 dBm | |
| Baseband -1 dB bandwidth | >= 5 MHz | 9.89 MHz | 8.23 MHz (ss_hot) |
| CG spread, -40 to 125 C at 2.5 V | <= 2 dB | 0.91 dB | |
| Largest HBT Vce, LO running, -10 dBm at rfin | <= 1.6 V | 1.17 V | 1.45 V (ff_cold) |
| I/Q gain error, 30 samples | <= 0.3 dB | | 0.196 dB (sample 30) |
| I/Q phase error, 30 samples | <= 2 deg | | 0.10 deg (sample 24) |
| Baseband offset, 30 samples | <= 20 mV | | 11.9 mV (sample 21) |
| LO at the mixer's rfin | <= -60 dBm | -155 dBm | -134 dBm (ss_cold) |
| Same, 30 samples | <= -60 dBm | | -101 dBm (sample 21) |
| Mixer power, LO running | <= 15 mW | 7.17 mW | |
| Smaller quad current after 10 ns and 1 ms ramps | >= 0.75 mA | 1.208 mA | 0.855 mA (ss_cold) |
| Same, 30 samples | >= 0.75 mA | | 1.077 mA (sample 14) |
| Mixer bias loop gain, largest | <= -3 dB | -8.8 dB | -8.5 dB (ff_cold) |
| Stretch: IIP3 at the mixer's rfin | >= +5 dBm | +4.55 dBm, missed | |
| Stretch: receiver NF | <= 3.0 dB | 2.34 dB | |

The configuration's own rows, in the same run, read the headroom from the transient at the
LO's peaks and crossings, with the LO at 0 dBm and at both ends of its range:

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Largest HBT base-collector forward voltage, -40 dBm at rfin, LO 0 dBm | <= 0.3 V | -0.012 V | 0.152 V (ss_cold) |
| Same, LO at +3 and -3 dBm | <= 0.3 V | 0.080 V | 0.247 V (ss_cold, +3 dBm) |
| Smallest MOS saturation margin of the bias's current sources, LO 0 dBm | >= 0.1 V | 1.083 V | 0.704 V (ss_hot) |
| Same, LO at +3 and -3 dBm | >= 0.1 V | 1.083 V | 0.704 V (ss_hot, +3 dBm) |
| Largest HBT Vce, -10 dBm at rfin, LO at +3 and -3 dBm | <= 1.6 V | 1.215 V | 1.448 V (ff_cold, -3 dBm) |
| Smaller quad current 0.3 us after a 10 ns ramp, LO running | >= 0.75 mA | 1.204 mA | |
| LNA's largest Vce inside the receiver, -20 dBm at its rfin | <= 1.6 V | 1.209 V | 1.457 V (ff_cold) |

The configuration plants one circuit fault: in the quad leaf the collectors of two quad
positions on x_p are drawn to the other output's rail, so the differential RF current no
longer reaches the outputs; mixer_cg then reads -5.7 to -5.9 dB at the five corners and the fault is
caught. Not built yet, and listed in `signoff/pending`: the mixer's behavioural model
and its row, its layout, its two other faults, the own rows at -3 dBm of LO for NF and I/Q
balance, the LO balance record and rx_sp. At -3 dBm of LO the receiver's NF reads 4.002 dB
at ss_hot (`signoff sim` of rx_noise with lo_dbm = -3), just over the 4.0 dB that an own row would hold; the mixer's
NF must come down there (design review M16 and M17). The mixer's configuration takes 74.5
CPU-minutes against its budget of 60 (run M).

## The LNA

Amrova's LNA is a 5.9 GHz low-noise amplifier for the receiver of an automotive V2X radio
(ITS band, 5.855 to 5.925 GHz), a hard block on IHP SG13G2. It runs from one supply of
2.25 to 2.75 V over -40 to 125 C. The stage is an npn13G2 cascode with inductive emitter
degeneration, matched to 50 ohm at both ports. Its bias is a delta-Vbe PTAT cell with a
start-up branch, and a beta-helper mirror feeds the input base through a split rhigh
choke. The coils are lumped spiral models with Q = 10 at 5.9 GHz and sit outside the drawn
core.

The emitter inductance is a budget rather than a coil. At 6 mA the input needs about
100 pH, so the emitter strap and the ground return are a large share of it.
`scripts/gen_params.py` turns the design inputs in `design/amrova.toml` into one parameter
file, `spice/amrova_params.sp`, holding Le_target from the resonance equation, L_wire and
the coil that makes up the rest. The strap is fed from its centre, and
`scripts/strap_inductance.py` measures each of its four paths from the e1 pin to Q1's
emitter stacks on the drawn core's TopMetal2 shapes, mutual terms included. The four are
37.2 um long and 22.4, 21.4, 21.4 and 22.4 pH, 5.5 pH in parallel, and the generator fails
when they differ by more than 10 %. The return from the local ground of core and coils to
the vss pin, and the coils' wiring to their pins, lie outside the core and stay planned
TopMetal2 bars. The generator counts the return at the share of the emitter current that
flows in it (0.60, from R_L and the Lc coil against the 50 ohm port). It fails when L_wire
exceeds half of Le_target or the coil falls below the smallest one the lumped model
covers. With the drawn strap and the pads, Le_target is 103.3 pH and the coil 90.3 pH.

Each RF pin has a pad outside the drawn core, as the chip's pad ring would have it: an
80 um TopMetal2 plate, the kit's diodevdd_2kv and diodevss_2kv, and a 10 kohm rhigh that
holds the pin at vss for DC. The plate is 37.0 fF by its area and edges over the substrate,
and it is not shielded: it reaches vss through the substrate under it, about 1.56 kohm at
the coils' sheet conductance. The two diodes add 51.2 fF at 2.5 V, so at 5.9 GHz each pad
is 1.6 kohm beside 57.8 fF. A shielded plate, tied stiffly to vss, closed a loop with the
package's ground inductance that cut K below 1 (design notes). The generator closes the
match with the pad in place (Lb 2.488 nH in place of the 2.336 nH that a bare rfin needs),
and the model carries each pad as a shunt at its port. The diodes discharge into vcc and vss, so
the chip must provide the supply clamp between them.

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

| Cell | Kind | Ports |
|---|---|---|
| `lna_stage` | xschem leaf, `cells/lna_stage.sch` | rfin lb1 b1 e1 c2 vl rfout vcas vcc vss |
| `ptat_bias` | xschem leaf, `cells/ptat_bias.sch` | iref vcas vl vcc vss |
| `bias_mirror` | xschem leaf, `cells/bias_mirror.sch` | iref b1 vcc vss |
| `lna_core` | SPICE `spice/lna_core.sp`, drawn by `layout/lna_core.py` | rfin lb1 b1 e1 c2 vl rfout vcc vss |
| `coil` | SPICE, `spice/coil.sp` | a b vss |
| `rf_pad` | SPICE, `spice/rf_pad.sp` | pad vcc vss |
| `amrova` | SPICE, `spice/amrova.sp` | rfin rfout vcc vss |

The IP's ground net is vss in every cell. ngspice takes a node named gnd as its global
ground even where it is a subcircuit's port, so no node inside the IP carries that name or
0, and `tests/test_ground.py` fails if a schematic or extracted netlist does. The benches
keep node 0 and reach vss through what they model between the IP and the board.

The three leaves are drawn in xschem as schematics (pictures in the datasheet), and
`tests/test_leaf_netlists.py` holds each one's netlist equal, device by device and net by
net, to the typed-out netlist it replaced (`tests/cases/*.replaced.spice`), as it does for
`mixer_bias`. The beta helper's collector is fed from vcc through a
17 kohm rppd with a diode across it, and a 20 kohm rhigh from iref to vss keeps the helper
loop's return ratio positive when hot. The core's schematic netlist,
`build/cells/lna_core.spice`, is the three leaves flattened under `lna_core` with the
extraction's net names (x1/n becomes x1_n), without the leaves' estimated wire loads, so
that a bench probes the same node name on the schematic and on the extracted core.

## Layout

`lna_core`, the stage, the bias and the mirror, is drawn as one flat cell by
`layout/lna_core.py` (`make layout`, which writes `build/layout/lna_core.gds`). The script
takes each device, its size and its nets from the leaf netlists, has the kit's KLayout
PCells draw each device, places them by its own table in rows, and has Magic draw the wires
and write the GDS. Each pin drops on a Metal2 strap to its net's Metal3 track in the channel
beside its row, and nets that span channels join on Metal4 trunks at the right-hand edge.
The RF nets (rfin, lb1, b1, the e1 strap, rfout) are drawn apart on TopMetal1 and TopMetal2.

![lna_core, drawn](doc/lna_core_layout.png)

The picture is made from the GDS by `make layout-png` (`layout/render.py`). `make layout`
prints each of the four e1 paths, with its length and its partial inductance while all four
stacks conduct, and the strap as Q1's one emitter node sees it.

| Item | As drawn |
|---|---|
| Area | 99,273 um2 (the analog check's figure; the coils outside it are not counted) |
| DRC (kit deck) and LVS | no error; match. The kit deck does not flag two wide lines that face each other too closely (below); `scripts/kit_rules.py` measures them: the smallest Metal2 space beside a wide line is 0.290 um (M2.e, 0.24 um; `make kit-rules` on the drawn layout at edfdd50 and in the CI run at d0ec6c3) |
| Q1 and Qref | Q1's four Nx=5 instances in one row and Qref's four Nx=1 instances beside them, each group between two end dummies of its own size with every pin on vss; not interleaved, so that the e1 taps stay symmetric |
| Delta-Vbe pair | the two x1 instances at the centres of two rows of eight xN instances |
| Choke and Qref's base string | one rhigh unit, in one row side by side under Q1 |
| PTAT rppd pair | two units each, interleaved |
| e1 strap | TopMetal2, 5 um wide, fed from its centre: each pair of Q1's stacks shares a bar and a 15 um stub to a feed bar that carries the e1 pin at its middle; the vss pin on the left edge below Q1's row |
| Substrate ties | the npn13G2 cells' own rings, a tie at the end of the Q1 and Qref row, one under the bias NMOS |

Pins (rfin lb1 b1 e1 c2 vl rfout vcc vss) and every inner net that a bench probes are
labelled on metal in the top cell. The configuration `signoff/lna_core.toml` (kind analog,
corners tt, ss_hot and ff_cold) holds the drawn core to DRC, LVS and its extraction
(capacitance only), and one row, the whole circuit's transient gain with the extracted
core. Its planted fault removes the substrate tie beside the bias NMOS; the kit's DRC deck
and `scripts/kit_rules.py` both catch it. That script, the project's own, measures rule
LU.b (every point of an N+ area outside a well within 20 um of a substrate tie) and the
wide-metal spacing rules on the built GDS, and `make kit-rules` runs it in CI. On the drawn
core the farthest N+ point lies 11.5 um from a tie. The script measures the spacing beside a
wide line without shielding: where both lines are wider than the rule's width, the kit
deck, as KLayout 0.30.8 runs it here, reports no pair (two 0.40 um Metal2 lines 0.23 um
apart, a test layout run flat and deep by hand and not committed), and the script reports
it with its place.

## Behavioural model

`model/amrova_lna.va` is a two-port written as its equations and compiled by OpenVAF
(`make model`, into `build/model/amrova_lna.osdi`). Its input is a series loop r_in, l_in
and c_in, whose inductance is the Lb and Le coils with the strap and the return from
`spice/amrova_params.sp`; a transconductance i = g1 v + g3 v^3 on the voltage across c_in
drives the collector tank, r_out and c_out beside the Lc coil from the same file, which
couples to rfout through c_o; a series noise voltage and a shunt noise current stand for
the input-referred noise. Each RF port carries its pad as a shunt to vss: the diodes'
junctions c_pad, the DC-level resistor's conductance g_pad, and the plate c_plate in series
with the substrate under it, r_sub, with both resistances' thermal noise. The `model` bench (`benches/model.py`) characterises the drawn
core, without its pads, in the coils of the parameter file at each corner (S-parameters from 5.5 to 6.3 GHz,
least squares, and NF at 50 and 100 ohm), writes the model's parameters in its run folder,
runs the model and the IP's own top level, and prints s21_err_db, the difference of their
S21 at 5.9 GHz, with both noise figures beside it. A coil instance typed off the parameter
file therefore shows up in that row, which is what the planted fault `le_coil_off` tries;
that fault is not caught at present (below).
The cubic term is the schematic's, from its compression sweep at tt (`make cubic` writes
`model/amrova_lna_cubic.toml`), held as a share of g1. `make iip3` runs two tones on the
model at tt and records the result in `doc/iip3.md`.

## Results

Every figure below comes from the extracted core (Magic's extraction of the drawn layout,
capacitance only, with the kit's device models) inside the IP's SPICE top level with its
coils, simulated by `signoff run signoff/amrova.toml` within `.ci/run` on a clean clone of this
tree at commit 4937e61. The whole CI runs at commits 5daccdc and c6035dc, after the
layout's two vcc straps were joined and the startup deck was paced, give the same figures
(the datasheet's list of runs says how they were compared). Typical is tt, 2.5 V, 27 C;
worst is the worst of the five corners; the mismatch rows use 30 fixed-seed samples at tt.
The specification names the schematic for K, Delta, power and P1dB; those figures are
extracted here too, since the configuration simulates the drawn core wherever it has one. The datasheet, `doc/datasheet.md`, has the
same rows with the figure of merit, the supply split, the coils' share of NF, the Le error
sweep, linearity and the plots.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Transient gain, -40 dBm at 5.9 GHz | >= 12 dB | 16.43 dB | 14.93 dB (ss_hot) |
| S21 at 5.9 GHz | >= 12 dB | 16.43 dB | 14.93 dB (ss_hot) |
| NF at 5.9 GHz, .noise, 290 K source | <= 4.0 dB | 1.71 dB | 2.74 dB (ss_hot) |
| S11, 5.85 to 5.925 GHz | <= -8 dB | -24.0 dB | -15.1 dB (ss_cold) |
| S12 at 5.9 GHz | <= -30 dB | -45.1 dB | -44.8 dB (ss_cold) |
| Rollett K, 0.1 to 20 GHz | > 1 | 12.3 | 11.4 (ff_cold) |
| abs(Delta), 0.1 to 20 GHz | < 1 | 0.940 | 0.950 (ff_cold) |
| S21 spread, -40 to 125 C at 2.5 V | <= 2.5 dB | 0.66 dB | |
| Largest Vce of any HBT, -20 dBm | <= 1.6 V | 1.21 V | 1.47 V (ff_cold) |
| Supply power, no signal | <= 22 mW | 18.55 mW | |
| Q1 current after 10 ns and 1 ms ramps | >= 2 mA | 5.93 mA | 3.92 mA (ss_cold) |
| Helper loop phase margin | >= 45 deg | 89.2 deg | 85.7 deg (ss_cold) |
| PTAT loop gain, largest | <= -3 dB | -8.8 dB | -8.5 dB (ff_cold) |
| S21, 30 mismatch samples | >= 12 dB | | 16.19 dB (tt sample 15) |
| S11, 30 mismatch samples | <= -8 dB | | -20.8 dB (tt sample 24) |
| NF, 30 mismatch samples | <= 4.0 dB | | 1.73 dB (tt sample 21) |
| Q1 current after both ramps, 30 mismatch samples | >= 2 mA | | 5.42 mA (tt sample 15, both ramps) |
| Stretch: NF at tt | <= 3.0 dB | 1.71 dB | |
| Stretch: input P1dB at tt, read before the bias settles (below) | >= -20 dBm | -11.9 dBm | |
| Model against transistors, S21 at 5.9 GHz | <= 0.5 dB | 0.003 dB | 0.035 dB (ff_hot) |

NF is a small-signal figure from ngspice's .noise, with the bench's source and load
resistors noiseless and the source referred to 290 K at every temperature. On the
schematic at tt the input P1dB is -12.00 dBm. Both P1dB figures are read from 3.6 to
7.0 ns after the tone starts, before the bias has settled. With a steady tone the bias
shifts and the stage compresses at a lower input level, so this is not the CW compression
point. The two-tone IIP3 at tt, 5.9 and 5.905 GHz, is -4.88 dBm (`doc/iip3.md`) on the
behavioural model. Its cubic is memoryless and fitted to the schematic's compression sweep
at tt, so it leaves out the IM3 that the bias adds when it follows a 5 MHz envelope, and
the transistor circuit's IIP3 at this spacing is lower.

The project's own rows, in the same configuration and run, read each corner's operating
point and the helper loop's recovery from a kick:

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Smallest MOS saturation margin, current sources | >= 0.1 V | 0.576 V | 0.197 V (ss_hot) |
| Largest HBT base-collector forward voltage | <= 0.3 V | 0.000 V | 0.114 V (ss_hot) |
| Start-up injector current, share of the mirror diode's | <= 1 % | 0.000 % | 0.000 % (tt) |
| Helper loop settling after a 20 uA, 2 us kick | <= 1 us | 0.041 us | 0.089 us (ss_cold) |

The crossings of supply, temperature and process that the five corners leave out were run
on the schematic before the core was drawn and again on the extracted core (`make
crossings`, outside CI); `doc/crossings.md` has both tables, and the one case that needed a
mend stays in CI as `signoff/crossings.toml`.

The IP in its package has its own configuration, `signoff/package.toml`, which CI runs
whole. Its two benches join vss to the bench ground through 100 pH and feed vcc through
1 nH. The worst of the five corners on the extracted core, from `signoff run
signoff/package.toml` within the same CI run at commit 4937e61:

| Figure | Limit | Worst (corner) |
|---|---|---|
| S21 at 5.9 GHz | >= 12 dB | 13.29 dB (ss_hot) |
| Noise figure at 5.9 GHz | <= 4 dB | 2.84 dB (ss_hot) |
| Largest S11, 5.85 to 5.925 GHz | <= -8 dB | -13.56 dB (ff_cold) |
| Smallest Rollett K, 0.1 to 20 GHz | > 1 | 1.591 (ff_cold) |
| Largest \|Delta\|, 0.1 to 20 GHz | < 1 | 0.950 (ff_cold) |

`make ground-sweep` (outside CI) runs both benches from 0 to 500 pH of ground at every
corner and records the largest ground inductance that keeps every row in
`doc/ground_inductance.md`: 156 pH at the worst corner, ff_cold, where K sets it. S12 is
not among these rows, and at ff_cold it rises above the specification's -30 dB before this
bound.

The IP's configuration plants two circuit faults. The start-up fault leaves the injector's
drain open in the bias's device list, which reaches the schematic and, through the
netlists, the drawn core, so LVS still matches; the startup row must then fail on the
extracted core; it does, at every corner. The model's fault types the Le coil's instance in
`spice/amrova.sp` with the whole emitter target (103.3 pH) in place of the coil's 90.3 pH,
so the IP no longer matches the parameter file that the model reads, and model_s21 should
then fail. It does not: since the strap is fed from its centre the fault is only 13.0 pH
off, and the model's S21 parts from the circuit's by 0.32 to 0.49 dB over the five corners,
under the row's 0.5 dB, so the faults check is open and the miss stands in
`signoff/pending`.
The layout fault is in `signoff/lna_core.toml`.

What is not met or not built stands in `signoff/pending`, which CI prints.

## Use

On a fresh machine, from the project's root:

```
make sim        # project venv if missing, netlists, layout, each bench once at tt, and the results tables
make layout     # the drawn core, build/layout/lna_core.gds
make kit-rules  # LU.b and the wide-metal spacing rules on that GDS
make crossings  # the four crossings of the specification's ranges, outside CI
make cubic      # the model's cubic term from the schematic's compression sweep at tt
make iip3       # two tones on the behavioural model at tt, recorded in doc/iip3.md, outside CI
make datasheet-runs  # the datasheet's sweeps on the extracted core, outside CI
make plots      # the datasheet's plots from those runs
make ground-sweep  # the package benches over 0 to 500 pH of ground, recorded in doc/ground_inductance.md, outside CI
make check      # what CI runs: build, pytest, kit rules, then signoff run on every configuration
```

`make check` needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, OpenVAF,
xschem, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. Only a last
line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing
item is on the pending list. CI is `.ci/run`, which calls `make check` and passes with an
empty HOME. A whole CI run on a clean clone of this tree at commit c6035dc, with an empty
HOME and a copy of shared/ beside it and nothing else running, took 2105 s (35 minutes) on
8 cores and 11,427 CPU-seconds (190 CPU-minutes: user 11,095 s and system 332 s, as `time`
counts the run and its children), so on 2 cores it needs at least 95 minutes. It ran 552
tests. The LNA's configuration took 382 s in its spec check and 167 s in its fault check
and ended in SIGNOFF OPEN, its one open item the le_coil_off fault; the mixer's took 1064 s
in its spec check and 64 s in its fault check and ended in SIGNOFF OPEN, its one open item
the model's row; crossings, lna_core and package ended in SIGNOFF PASS. The run at 0ac9ff4
took 110 CPU-minutes. The same decks cost more CPU time on the machine of this run: an
rx_tran run at tt took about 174 CPU-seconds here on the tree at 002c950, where the
mixer's record at e50ba0c has about 125. Measured alone at e50ba0c, the mixer's
configuration takes 74.5 CPU-minutes against its budget of 60, which stands in the pending
list; its transients read a quarter IF period by a fit, and its start-up deck paces its
steps by the cell near its snap (design notes). The LNA's startup bench, once 121
CPU-minutes of a run, took about 14 before its 1 ms ramp was paced in the same way; in this
run its 70 runs spanned 32 minutes (35 ramps of 1 ms at about 51 s each, where the deck
before the pacer takes about 30 s at tt on this machine, and 35 of 10 ns at about 4 s).
