# Design notes

Each design failure met while building Amrova, with its cause and fix. Figures come from
schematic simulations in ngspice 45 at the corner named.

## Collector load of 40 ohm lost the gain at ss_hot

With R_L at 40 ohm (Rc about 22 ohm), the stage gave 13.3 dB at tt and 11.6 dB at ss_hot,
below the 12 dB row. The cause is the small base-emitter MIM (0.137 pF) that the noise
match needs: it lowers the input's effective gm/C and so the stage's transconductance at
resonance. R_L was raised to about 80 ohm of rppd (w 10 um, l 2.8 um), so Rc is about
31 ohm. S21 is 16.05 dB at tt and 14.28 dB at ss_hot, the largest Q2 swing at ff_cold with
-20 dBm keeps Vce2 at 1.12 V, and S22 improves to -19 dB. Run: stage sizing runs at the five
corners with a bench-only stand-in bias.

## The plain resonance equation gave half the emitter inductance

Re(Zin) = gm w^2 Le (Lb + Le) + losses with gm = 0.203 S gives Le near 53 pH, but the
simulated input needed 102 pH for Re(Zin) = 49.8 ohm at tt. The equation assumes that
Lb + Le resonates Q1's Cpi alone, while the input also carries the added base-emitter MIM,
Cin in series and Q1's re. The generator now uses Re(Zin) = gm Le / C_be + losses, with C_be
(0.574 pF) taken from the tt run's input impedance, and sizes the coil from that target.

## Netlists built against the wrong kit

The machine's environment sets PDK to another kit, which overrode the Makefile's default.
xschem then wrote 'IS MISSING' for every kit device and make still succeeded. The Makefile
now fixes PDK to ihp-sg13g2 and fails on any 'IS MISSING' line.

## Dead bias state left Vce1 above 1.6 V

With the start-up injector removed, Q1 carried under 1 uA, but Vce1 sat at 2.0 to 2.35 V.
With no PTAT current, vcas rose to vl = vcc and Q2 followed it as an emitter follower,
charging Q1's collector. Two changes fix it. An NMOS (MNK) gated by the start-up detector
node pulls vcas towards gnd while the cell is dead and is off once the detector is released.
Its effect was read only as Vce1, 1 us after the startup bench's 10 ns and 1 ms ramps (the
run below), and not while the bias starts, when the HBTs can see more (datasheet, section
"Supply split and HBT breakdown").
A 100 kohm rhigh (RBC) from Q1's collector to gnd discharges that node, which otherwise
holds its charge once Q2 is cut off.

Recorded run, with the start-up branch's output left unconnected in a copy (the patch of
the start-up fault) and the startup bench at 2.75 V: ff_cold gives Q1 -1e-8 mA and
Vce1 0.54 V on both ramps; ff_hot gives Q1 3.9e-5 mA (10 ns ramp) and 7.4e-4 mA (1 ms ramp)
with Vce1 1.35 V. Q1 stays below 0.1 mA and Vce1 below 1.6 V, so the dead state cannot pass
the start-up row by avalanche.

## The 1 ms ramp stopped ngspice at the cell's snap-on

At ss_hot the PTAT cell sits in a partly-on state until the supply reaches about 2.02 V
and then snaps to its operating point. With the largest step at tramp/400 (2.5 us),
ngspice stopped there with 'timestep too small' whatever the integration method, and one
tt mismatch sample failed the same way near 1.96 V. A copy with every HBT's self-heating
off ran through and started at 6.9 mA, which points at the stiff thermal nodes. The
startup deck now caps its largest step at 20 ns; every corner and all 30 samples start on
both ramps. A 1 ms run takes about 25 s.

## Choke noise over its budget

A choke of three rhigh units (about 6.4 kohm) cost about 0.25 dB of NF by hand estimate,
against a 0.1 dB budget. The choke is now seven units, R1 one unit before C_F and R2 six
after it, and Qref's base string is 35 units of the same size. With this change and the
dead-state clamp made together, NF at tt fell from 1.58 to 1.47 dB (noise bench at tt,
schematic).

## Return share taken from the old 40 ohm load

The Le budget counted the ground return at a share of 0.44, which is R_L / (R_L + 50 ohm)
for the first 40 ohm load. After R_L was raised to about 80 ohm, the share was not updated,
so the coil was sized about 2 pH too large. The generator now computes the share from the
design inputs. R_L is 79.8 ohm (rppd at 260 ohm/sq, w 10 um, l 2.8 um, plus the kit model's
two end resistances of 3.5 ohm), the Lc coil's parallel resistance at 5.9 GHz is 1174.7 ohm,
and the 50 ohm port takes a share of 0.599. Le_target stays 102.11 pH (strap 26.85 pH and
return 12.56 pH, both planned bars), and the Le coil falls from 69.73 to 67.73 pH. Run:
`make params` (generator only, no simulation).

## LU.b measured at the nearest point of an N+ area

The kit deck's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so
an area whose near end passes and whose far end is 21 um away is clean there. The
specification asks that every part lie within 20 um. scripts/kit_rules.py therefore takes
the farthest point of each area, by bisection on the radius at which the ties grown by a
disk cover the whole area. In the kit's npn13G2 cell the collector stripe is 1.80 um from
the cell's own p+ ring at its near edge and 2.10 um at its far edge, and the script reports
2.10 um. Run: tests/test_kit_rules.py on the kit's cell.

On a small layout holding an N+ area from 1 to 21 um beside a tie, a Metal1 neighbour at
0.21 um over 1.1 um of a 0.4 um line, and a TopMetal2 neighbour at 4.9 um over 51 um of a
5.5 um line (with cases just short of each width and run), the kit deck (tables metal1,
topmetal2 and latchup, one thread) flags M1.e and TM2.bR once each and passes the N+ area.
The script flags the same two pairs and LU.b at 21.0 um. Run: the kit's run_drc.py and
scripts/kit_rules.py by hand on that layout, not committed.

## LU.b run time on many N+ areas

The first version of the LU.b measurement bisected each N+ area on its own. A layout of
40 npn13G2 cells and 200 small N+ areas took 80 s. The bisection now runs once on all N+
areas together, and the N+ areas beyond 20 um are counted from one pass at the limit, so
the same layout takes about 7 s. Run: a hand-made layout in KLayout's Python module, not
committed.

## Layout of the core

`make layout` draws lna_core: the kit's PCells, one GDS each from KLayout, placed by the
table in the layout script and wired by Magic, which writes the GDS. Rows of devices
alternate with channels; each pin rises or drops on a Metal2 strap to its net's Metal3 track,
and a net in several channels joins them on a Metal4 trunk in the gutter at the right. The
e1 strap, b1 over Q1, rfin, lb1 and rfout are drawn apart on TopMetal2 and TopMetal1. The
picture of the drawn core is made by `make layout-png` from that GDS. DRC, LVS, area and
wiring figures come from `signoff run signoff/lna_core.toml --only drc,lvs,pex` on the drawn
layout; the strap and LU.b distances are printed by `make layout` from the drawn shapes.

First cut of the drawn core, before the bias rework of the next sections: no DRC violation
in the kit's decks, LVS match (100 devices, 9 ports), area 87,807 um2, 2.1 pF of wiring
capacitance in all. The present figures are in the README. e1 strap: one TopMetal2 rectangle 5.0 um
wide, 61.6 um from the e1 pin to the far edge of the last emitter stack, 7.4 um to the first.
LU.b: the farthest N+ point of the bias NMOS group is 6.5 um from its substrate tie, and
over 100 um from every other tie once that tie is removed (the script prints both).

### rhigh chain ends open in LVS
The metal1 jumpers between neighbouring rhigh units were drawn before the rows were stacked,
at the row's own origin, so the string and the choke were 42 loose units. The jumpers are
now drawn once the rows have their final height.

### PMOS bodies on a floating well
The sg13_hv_pmos PCell draws its own NWell and no tie. One NWell now covers the whole PMOS
group and an ntap row under it, which a strap joins to vcc.

### Metal2 notches between straps of one net
Straps of one net 0.11 to 0.17 um apart (an ntap strap beside a PMOS source strap, a Q1
collector strap beside a Q2 emitter strap) broke M2.b. The script now joins pieces of one
net closer than 0.22 um and stops on two nets that close. It must see each pad as drawn: the
two-cut pads are 0.9 um tall, and a check on 0.4 um squares left the notch in place.

### rfin, lb1 and b1 shorted
b1's TopMetal2 copy with its via stacks ran along the whole b1 track, which then passed
under Cin's TopMetal1 drops to the edge. The copy now runs along Q1's base straps only.

### b1 and c1 loaded by long tracks
The first extraction gave 154 fF of wiring on b1 and 134 fF on c1: b1 reached the choke
through a 2 um trunk in the gutter, and wide tracks ran at full width out to their trunks.
The rhigh row now sits under Q1 and Qref, so the choke's end and Qref's base string meet b1
and qb in the channel between; only supplies get wide trunks, and a track is wide only along
its straps and on its way to a pin. b1 fell to 40 fF and c1 to 76 fF.

### Probes of inner nets on the extracted core
The extracted netlist is flat and names a matched net after the schematic (xstage/c1 becomes
xstage_c1), whatever its label says (tried xstage_c1, xstage.c1, xstage/c1 and an unrelated
name); a layout that does not match gives no netlist. With the core instantiated directly as
xdut, signoff turns a probe v(xdut.xstage.c1) into v(xdut.xstage_c1). With the core one level
down, as in amrova, v(xdut.xcore.xstage.c1) is left as written and ngspice refuses it; the
node is xdut.xcore.xstage_c1. The labels in the top cell are spelled as the extracted names.

The core's schematic netlist (build/cells/lna_core.spice) is therefore the three leaves
flattened under lna_core with the same naming, by amrova.netlist, and the tran and startup
decks probe xdut.xcore.xstage_c1 and the like. The same deck then runs on the schematic and
on the extracted core, and LVS compares two flat netlists.

### The loop bench found 64 iref sources on the extracted core
On the extracted core the loop bench stopped at every corner: it looked for one PMOS with
its drain on iref and its source on vcc, and found 64. Magic extracts each MOS finger as its
own device (MPI's 128 fingers are 128 devices) and names either end of a finger its drain,
so half of them had drain and source the other way round. It then missed the PTAT cell's
x1-side PMOS as well, because the extracted wiring capacitors sit on its drain beside the
one resistor that the search expects. The netlist reader now takes a MOS's source to be the
end on a rail, counts parallel fingers as one device (the loop is broken at every finger of
it), and passes over wiring capacitors when it follows a net. Run: loop bench at tt on the
extracted core (signoff sim), before and after; a test with a fingered copy of the flat test
core.

On the core as first extracted, the helper loop crossed unity at about 250 MHz instead of
1.26 GHz on the schematic, with 100 deg of phase margin instead of 86 deg (loop bench, tt).
The two runs differ only in the extraction's wiring capacitance (2 pF in all) and its
finger-by-finger devices; which nets move the crossing was not traced.

## The bias ran out of headroom at 2.25 V

At ss_hot the PMOS that sources iref (MPI) sat in triode (|Vds| 0.382 V against a Vdsat of
0.411 V), and the helper's base-collector junction was forward-biased by 0.31 V there and
by 0.39 V at ss_cold (margins bench, schematic, before the change). Two stacks caused it.
Q1's base current through the 15 kohm choke lifted the helper's emitter 0.42 V above b1 at
ss_hot, and at ss_cold Vbe(Q1) + Vbe(helper) + Vbe(QD) reached 2.54 V against the 2.25 V
supply, so the helper's collector, one Vbe under vcc, sat below its base whatever the choke.
Feeding the collector from vcc alone puts the helper near 1.9 V at ff. A resistor alone
cannot serve both ends either, because the helper's current (the bleed plus the base
currents of Q1 and Qref) grows from about 31 uA at ff_cold to about 75 uA at ss_hot: a
12 kohm rppd left 0.34 V forward at ss_hot with the helper still at 1.50 V at ff_cold.

Four changes fix it:

- The choke is four rhigh units (R1 one, R2 three) and Qref's base string twenty, which
  halves the drop.
- The helper's collector is fed by a 17 kohm rppd (RHC) from vcc with the diode QD across
  it. When cold the resistor sets the drop (about 0.5 V), and when hot QD's lower Vbe clamps
  it, so the drop follows the temperature the way the helper's current does.
- MPB and MPA are 1.5 times wider at the same current, and MPI 1.6 times (it also feeds
  RIB, below), so MPI's Vdsat at ss_hot falls from 0.41 V to 0.35 V.
- RSA and RSB are 6.6 kohm (from 5.8 kohm). The wider MPB lifted pg by about 40 mV, and
  the xN transistors then reached 1.51 V of Vce at ff with wcs passives, 2.75 V, -40 C (a
  crossing corner).

| Corner | MPI margin (V) | Helper Vbc (V) | Helper Vce (V) | Largest HBT Vbc (V) | Bias current (mA) |
|---|---|---|---|---|---|
| tt | 0.576 | -0.202 | 0.966 | 0.000 | 1.50 |
| ss_cold | 0.277 | 0.009 | 0.823 | 0.009 (helper) | 1.05 |
| ss_hot | 0.196 | 0.116 | 0.572 | 0.116 (helper) | 1.81 |
| ff_cold | 0.831 | -0.527 | 1.352 | 0.000 | 1.28 |
| ff_hot | 0.921 | -0.672 | 1.331 | 0.000 | 2.21 |

Run: margins bench at each corner, schematic, no signal. The bias current is the supply
current less Q1's emitter current. MPI is the worst MOS current source at every corner.
The shorter choke costs about 0.05 dB of NF (1.52 dB at tt, 2.49 dB at ss_hot, against
1.47 and 2.42 dB before; noise bench, schematic).

The margins bench counts as current sources the MOS whose gate sits on a diode-connected
MOS's gate and which are not diodes themselves (MPA, MPI, MPN and MNC). The start-up
detector MNS is gated from the mirror too, but its drain carries the rail-gated pull-up MPS
and it works as a switch, so it is meant to leave saturation once the cell runs.

A forward base-collector voltage of 0.3 V, the bound of the margins row, passes about
2.4 nA in one Nx=1 npn13G2 at 125 C (12 nA for Nx=5), against 3.7 pA at 27 C and 39 nA at
0.4 V and 125 C (one HBT with its emitter tied to its base, typical models, a hand-run
operating point). That is under 0.01 % of any base current in the bias, so the bound keeps
every HBT in its forward region.

## The helper loop's return ratio was negative at ff_hot

At ff_hot Tian's return ratio of the helper loop was -454 at 1 Hz after the headroom change
(-2990 before it). With the loop broken, Qref is driven through its 38 kohm base string,
close to a fixed base current, and its beta falls as it heats. A higher Vce then gives less
collector current, a negative output conductance of about 21 uS at iref that outweighed
MPI's. The broken loop was unstable by itself, so a phase margin read from it proved
nothing, and the earlier loop bench turned that case into 87.5 deg by wrapping the phase.

A 20 kohm rhigh (RIB) from iref to gnd now outweighs that conductance, and MPI was widened
so that Qref still gets its 1.2 mA at tt. A 100 kohm RIB gave -870 and 33 kohm +1003, too
close to the sign change. The return ratio at 1 Hz is now positive at every corner and
crossing (17 at ss_cold to 346 at ff_hot), so the helper_loop_pm row is a plain phase
margin (84.3 deg at ss_cold to 91.5 deg at ss_hot). Run: loop bench at each corner,
schematic.

The loop bench no longer wraps the phase. Where the low-frequency return ratio is negative
it prints no phase margin, and it fails unless a kick settles. It also prints
helper_settle_us at every corner, the time after a 20 uA, 2 us kick into iref until Q1's
current stays within 0.1 % of its operating value. The kick moves Q1 by about 1 %, so the
band is a tenth of the step and shows ringing or a slow thermal tail. The bound is 1 us,
the time after the supply ramp at which the startup bench reads Q1. Measured: 0.023 us
(ff_hot) to 0.081 us (ss_cold).

## The broken PTAT loop found no operating point at one crossing

At ss with bcs passives, 2.25 V and 125 C, the loop bench's deck with the PTAT loop broken
at MPA's gate stopped with 'timestep too small' in the operating point, after gmin and
source stepping had failed, although the unbroken circuit and the broken helper loop
converged there. The bench now simulates the unbroken core's operating point first and
starts every broken deck and the kick run from it with .nodeset lines, the broken input
starting where its driver sits. The loop then gave 95.7 deg and -8.70 dB there.

## The start-up row missed at ss_hot on the extracted core

The first whole run on the extracted core gave Q1 1.49 mA at ss_hot 1 us after the 10 ns
supply ramp, against 7.38 mA on the schematic (signoff run, startup bench). A longer run of
the same deck showed that the cell was not stuck but slow: Q1 was still off at 0.5 us,
reached 1.0 mA at 1 us and 7.37 mA by 2 us. The start-up injector MNI (0.5/4 um) pulled
MPI's gate (a 1280/2 um PMOS, several picofarads) down with a few microamps, and the
extraction adds the wiring of that net. MNI is now 2/1 um, and the pull-up MPS on its gate
0.3/10 um instead of 0.3/20 um. The startup bench then gives 7.35 mA at ss_hot after the
10 ns ramp (extracted core, no mismatch).

A first try with MPS at 0.3/5 um started as fast but broke the running state at ff_cold:
the detector MNS (5/2 um) no longer held st low against MPS, st sat at 0.85 V, MNI sank
current from the mirror's gate, and the bias rose from 1.28 to 1.65 mA with Q1 from 5.40 to
6.59 mA (whole run, margins bench, extracted core). MNS is now 20/2 um in two fingers,
twice MND, and MPS 0.3/10 um. The margins bench now also prints the injector's current as
a share of the current in the mirror's diode, a row of at most 1 %: 15.2 % with the first
try's sizes at ff_cold, 0 % (1e-16 A) with the present ones (margins bench, ff_cold,
extracted core). The start-up fault still leaves the cell dead, since MNI's drain is then
open.

## The broken PTAT loop stopped at ss_hot on the extracted core

On the extracted core the loop bench's deck with the PTAT loop broken found no operating
point at ss_hot: gmin and source stepping failed and the transient operating point stopped
with 'timestep too small', although it starts from the unbroken circuit's node voltages and
its DC circuit is the unbroken one. The same deck converged with the DC iteration limit
raised from 100 to 1000 (.options itl1=1000). A later whole run failed the same way at the
crossing with bcs passives, ss transistors, 2.25 V and 125 C, where the raised limit did not
help; ngspice's noopiter (gmin stepping from the start) and rshunt=1e12 each converged there,
and the loop decks now set itl1=1000 with noopiter. Q1's current then agrees within 2e-5
between the unbroken operating point and the broken decks. Run: loop bench at the five
corners and that crossing, extracted core (88.2 to 103.6 deg, -8.5 dB at most, 0.085 us at
most).

## Run time of the extracted core, and LU.a over long fingers

Magic extracts every MOS finger as a device, and MPI's 128 fingers of 10 um made 142 PMOS
instances in the extracted core. The first whole run took 29 minutes, most of it in the 1 ms
start-up runs (about 2.5 minutes each with eight at a time). MPI is now 64 fingers of 20 um,
the same width and length. Its P+ then reached more than 20 um from the ntap row under the
PMOS group (LU.a in the kit's deck), so a second ntap row lies above the group, joined to
vcc through the well. A 1 ms start-up run at tt took 1.9 minutes with 64 fingers, against
about 5 minutes with 128 with the machine loaded by other runs both times, so the comparison is rough (startup bench, tt, extracted
core). The core's area fell from 122,660 to 94,372 um2.

## The loop bench lost the PTAT cell's x1 side when RSA was split

RSA and RSB were split into two rppd units each so that the layout can interleave them.
The next whole run stopped the loop bench at every corner: it finds the x1-side PMOS as the
one whose drain leads through one resistor to a diode-connected HBT, and the drain now led
to the first of two units. The search now follows a string of resistors to its far end,
with a test on a split resistor. Run: loop bench at tt, ff_cold and ss_hot on the extracted
core (92.5, 93.3 and 96.5 deg).

## The Le error sweep counted the whole ground return

The first run of the Le error sweep put the emitter inductance with its wiring at 107.1 pH
for the nominal coil, 5 pH above the 102.1 pH target. It added the strap and the whole
ground return to the coil, while only the return's share (0.60 at tt, as the parameter
generator computes it) lies in the emitter loop. The bench now takes the wiring as the
target less the nominal coil, as the generator does. Run: le_error at tt on the extracted
core; S11, S21 and NF were not affected.

## The two-tone IM3 moved when the time tolerance was tightened

The first two-tone runs on the behavioural model, at -40 dBm a tone with a 2.5 ps step, gave
an IM3 of -98.87 dBm at 5.895 GHz against -98.77 dBm from the cubic in closed form. Tightening
reltol from 1e-3 to 1e-6 to lower a numerical floor made it worse, -100.08 dBm: ngspice's
truncation-error control then cut 93,607 of the 114,832 steps in the window, and a step that
follows the waveform turns integration and resampling errors into products on the IM3 bins.
A run with g3 = 0 showed that the fixed step itself adds nothing there (-225 dBm). The IM3
converges as the step falls with reltol left at 1e-3: -98.80 dBm at 1.25 ps, -98.78 dBm at
0.625 ps. The sweep now runs a fixed 1.25 ps step with reltol 1e-3, fails a run whose step
is not constant through the window, and runs g3 = 0 once at the lowest power to show the
floor (hand runs of the model with the typical test parameters, run folder build/iip3).

## The model's fit at one frequency made its row a copy

The first characterisation met the core's S11, S22 and |S21| exactly at 5.9 GHz, so
s21_err_db read 0.0000 dB at tt by construction and tested nothing of the model's
equations. Every small-signal parameter is now a least-squares fit over 5.5 to 6.3 GHz
(33 points), and the row reads the model against the IP's own top level at 5.9 GHz:
0.002 dB at tt, 0.005 dB at ff_cold, and 0.012 dB at most over the band. Run: model bench at
the five corners, extracted core.

## A negative base resistance in the model

The model first split the input's real part as r_x + (g1 / c_in) Le, as the resonance
equation does. With the model's effective g1 and c_in (c_in is Q1's base-emitter
capacitance in series with the DC block, as the loop sees it) the remainder r_x read -5.0 ohm
at ff_cold and 8.3 ohm at ss_hot, which is no physical resistance. The model now takes
r_in, the input's real part, as one characterised value, and its header states what the
circuit makes it of. The hand sum from the design inputs (36.1 ohm from gm Le / C_be and
10.2 ohm of losses, 46.3 ohm) agrees with the fitted r_in at tt (45.4 ohm). Run: model
bench at the five corners, extracted core.

## The cubic fitted up to 1 dB of compression read low

A fit of a1 + 3/4 a3 A^2 (+ A^4) to every point of the schematic's compression sweep
before 1 dB of compression gave a3/a1 = -8.5 per V^2 of source EMF; fits over fewer points
rose towards -12.5 as the highest point fell (-11.6 up to -20 dBm). The compression past
about 0.3 dB carries higher orders that the A^4 term does not take up, while the cubic is a
small-signal coefficient. The fit now keeps the points within 0.3 dB of compression (8
points, -40 to -20 dBm), and `make cubic` gives g3 / g1 = -13.97 per V^2 at the voltage
across c_in. Run: p1db and sp at tt on the schematic.

## A ground port named gnd was node 0

ngspice treats a node named gnd as global ground wherever it stands, a subcircuit's port
included. This deck shows it:

```
.subckt load a gnd
R1 a gnd 1k
.ends
V1 in 0 1
X1 in floating load
Rhold floating 0 1e12
```

R1 carries 1 mA to node 0 and `floating` reads 0 V, though the instance ties the port to a
node held by 1 Tohm. Every leaf, the core and the coils had a gnd port, so the core's ground
was node 0 itself: the return inductor carried the Le coil's current alone and no bench could
place a package under the die. The IP's ground net is now vss in every leaf, SPICE level,
layout label and configuration. Benches keep node 0 as their own ground and tie the IP's vss
pin to it, directly or through the package they model. `tests/test_ground.py` fails if any
schematic netlist or the extracted core names a node gnd or 0, and runs the deck above.
With the real return in place, S12 at tt rose from -57.8 to -44.8 dB and S21 moved from
16.67 to 16.80 dB (sp bench, extracted core, before the pads were added).

## Tests of picohenry and femtofarad values compared nothing

Cause: pytest.approx adds an absolute tolerance of 1e-12 to the relative one unless told
otherwise. A check that a measured strap is 28.93 pH within 0.2 % passed for anything from
27.9 to 29.9 pH, and the model's recovered c_in, c_out and c_o (fractions of a picofarad)
were compared with a tolerance larger than themselves.

Fix: every comparison of a value below about 1e-9 in its SI unit gives abs=0, so that only
the stated relative tolerance applies.

## The input pad's plate and the package's ground closed a loop that cut K below 1

Cause: the first pads modelled each plate as a lossless 37 fF to vss, as a ground shield
under the pad would make it. In the package benches the input pad's capacitance to vss and
the ground inductance that Q1's emitter and vss share closed a loop through the IP's ground:
K at tt was 0.785 with 100 pH, and at ff_cold every package row held only up to 64 pH of
ground (package_sp, extracted core, five corners; ground-inductance sweep).

Fix: the pad is not shielded. Its plate now couples to vss through the substrate under it,
1563 ohm for the 80 um plate at the coils' sheet conductance (1e-7 S/um2), so the plate's
reactance (728 ohm at 5.9 GHz) sees a loss larger than itself and the loop is damped. The
generator closes the match and the Le budget on the pad's admittance at f0 (1598 ohm beside
57.8 fF), and the model carries the plate and its substrate resistance with that
resistance's noise. With 100 pH of ground, K at tt is now 1.96 and S21 14.53 dB, and at
ff_cold K is 1.59; the worst corner now holds every package row up to 156 pH (package_sp
at tt and ff_cold, and the ground-inductance sweep, extracted core). The cost is NF: 1.71
against 1.60 dB at tt with an ideal ground (noise bench, extracted core).

## The start-up bench cost two CPU-hours

Cause: the startup deck capped its step at tramp/400 and at most 20 ns over the whole run,
with a read 1 us or tramp/10 after the ramp, and saved every node: 25 ps over 1 us after the
10 ns ramp (74 s a run) and 20 ns over 1.1 ms after the 1 ms ramp (153 s a run), 70 runs
and about 121 CPU-minutes in all. The 20 ns cap was there for the slow ramp, where the
PTAT cell passes through a partly-on state that turns unstable near 2.05 V (tt) and grows
out of it with a time constant of about 30 ns. Gear's formula damps a growing mode once the
step is long against it, so with longer steps the cell stayed on the unstable branch (to
2.075 V at 50 ns, 2.108 V at 100 ns, 2.174 V at 200 ns, 2.193 V at 1 us) and a late snap-on
could stop ngspice with 'timestep too small' (200 ns steps with a breakpoint train, tt).

Fix: the 1 ms ramp runs with the trapezoidal rule, whose stable region is the left
half-plane, so it shows the growth at any step: with 200 ns steps the cell snaps on at
2.054 V, against 2.058 V with Gear at 20 ns, and a run takes about 22 s. The 10 ns ramp keeps
Gear, since the trapezoidal rule rang on it by 0.03 % at the read, with a 1 ns step; with
20 ns one mismatch sample (24) stopped with 'timestep too small' in the cell's start-up edge,
which rises in about 16 ns. Q1 is read 1 us after either ramp, and the deck saves only the
three vectors it reads. Q1's current agrees with the 20 ns Gear runs to five figures at the
five corners and over the 30 samples (5.4196 to 6.9232 mA at tt). The startup bench at the
five corners and 30 samples now takes about 14 CPU-minutes (signoff sim, extracted core).

## The Le coil fault is no longer caught

Cause: the planted fault le_coil_off types the Le coil with the whole emitter target in place
of the coil's share, so it is off by the strap and the return's share. With the strap fed
from its centre the strap fell from 17.8 to 5.5 pH, and the fault from 25.3 to 13.0 pH (103.3
against 90.3 pH), under the 17 pH that the design review asks of this fault. The model's S21
then parts from the circuit's by 0.32 to 0.49 dB over the five corners (0.61 to 0.90 dB
before), under model_s21's 0.5 dB (faults check of the whole CI run at 4937e61, extracted
core).

Not fixed: the fault stays as planted and is listed in the pending list as not caught. No
bar was moved and the design was not changed for it.

## Mixer: the balun's turns ratio read below the loss bound

Cause: the first search of the balun left the secondary free and settled on a 3.9 nH
secondary with almost no series resistance. The coil model's Q of 10 is solved with its
substrate network in place, so a large coil puts its whole loss in the substrate, and the
search used that to read below the bound for k = 0.7 and Q = 10 (1.237 dB).

Fix: the secondary is held at 2.2 nH, within 0.01 dB of the bound, and only the primary,
C_m and C_s are solved (`scripts/gen_balun.py`). The balun then loses 1.244 dB into the CB
pairs. C_s does most of the step-up, so the windings' ratio is 1.39 rather than the
R_in / 50 of about 2.8 that an ideal transformer would need.

## Mixer: the RF noise of I and Q branches that share the secondary

Cause: each end of the secondary feeds an I and a Q common-base branch. A branch takes half
the source's signal current but keeps all of its own R_E and device noise, and part of the
other branch's. By hand, with r the source resistance at one end over a branch's input
resistance and R_n a branch's noise resistance, F - 1 = (R_n / R_b)(1 + 2r + 2r^2) / r,
at best about five times R_n / R_b, where one branch alone on the source gives about one.
The plan's RF budget of about 3 dB counted each branch as if it took the whole source. The
mixer_rf_noise bench reads 9.45 dB for one channel at tt and 11.21 dB at ss_hot (4.50 dB for
I and Q taken as one channel), schematic, with bench-side stand-ins for the bias. The
frozen-LO estimate of the whole mixer at tt reads a DSB NF of 12.20 dB against the 12 dB of
mixer_nf (mixer_noise bench, schematic).

Fix: the I and Q collectors at each end are tied, so that I and Q share the whole signal
and all of the input's noise (next note).

## Mixer noise bench: the load MIM's series resistance read in full at f_LO

Cause: the frozen-LO bench shorts the baseband outputs through its probes and reads the
noise at f_LO. There the load MIM C_L (11.1 pF) is a short too, so the noise of its series
resistance reached the probes whole: at tt it was 60 % of the frozen output noise, and the
estimate read 17.8 dB. At f_IF that resistance lies under the MIM's own reactance and adds
nothing.

Fix: in the bench's frozen view of the gilbert cell the load MIMs are ideal capacitors of
the same area (1.5 fF/um2), beside the LO coupling MIMs that the view shorts so that a DC
LO reaches the quad. The estimate reads 12.20 dB at tt, and its conversion gain (12.49 dB)
agrees with the transient's (12.50 dB) (mixer_noise and mixer_tran benches, tt, schematic).

## Mixer noise estimate: trials of the method

A grid of 62 phases clustered at the LO's crossings, averaged by the trapezoid rule, read
0.1 dB high, since its coarse steps away from the crossings cannot integrate the fifth
harmonic. The bench takes 128 even phases, which read the ideal switch's pi^2/8 within
0.001 dB. The source's gain first came from onoise over inoise of .noise, which is 0/0 on a
noiseless test circuit; it comes from .ac at each harmonic. A first test of `amrova/iq.py`
used ideal multipliers in ngspice, whose transient at 25 points a period read 0.3 % low; the
test deck now drives linear RC sections with known tones.

## Mixer bias: the start-up node toggled on the slow ramp

Cause: with the LNA's weak PMOS pull-up on the start-up node, the node toggled 1130 times
between 0.55 and 1.58 V on the 1 ms ramp (tt, about 0.35 us a period), and the run stopped at
0.588 ms with 'timestep too small'. At low supply the detector trips at a few percent of the
running current, and the current-source pull-up integrates, so the injector switched on and
off around a cell that could not yet hold itself.

Fix: a 540 kohm rhigh pull-up, which makes the node follow the detector in proportion; a
100 us ramp then gives 2 toggles in place of 54 (mixer_startup deck, tt, schematic, hand
runs). The LNA's start-up node also toggles on its 1 ms ramp (96 crossings on the extracted
core at tt) and still starts at 2.05 V; that was seen, not traced.

## Mixer bias: ngspice stopped where the cell snaps on

Cause: the mixer's bias snaps on within about 20 ns at 1.19 V (ff_hot) to 1.33 V (tt), with
the CB devices saturated. The trapezoidal rule at 200, 100 and 50 ns, Gear at 50 ns and
backward Euler at 50 ns each stopped with 'timestep too small' at some corner or sample;
with the HBTs' self-heating off the same runs passed.

Fix: the mixer_startup deck runs the 1 ms ramp with Gear at 20 ns, reltol=1e-4 and
rshunt=1e12, about 27 s a run; the 10 ns and 1 ms ramps then pass at the five corners and in
30 samples (hand runs, schematic, with stand-in cells and then with the gilbert cell).

## Mixer bias: the CB saw 1.68 V with the bias dead

Cause: with the start-up branch removed (a copy) and no pull-down, lo_cm sat at 1.87 V and
the CB devices saw 1.68 V at ff_hot, at nanoamperes but above the card's 1.6 V.

Fix: MNK with a 9 kohm rppd pulls lo_cm down while the bias is dead (3 kohm left 1.97 V on
the quads, 11 kohm gave 1.46 V). With the start-up removed the cells carry at most 3.1 nA,
v_cb stays under 32 mV, the CB's Vce at most 1.46 V and the quad's 1.49 V at every corner and
on both ramps, so no CB conducts by avalanche (hand runs, schematic).

## Mixer bias: lo_cm 30 mV high and the cells' current 6 % low

Cause: the first sizes put lo_cm about 0.03 V above the plan at every corner, since the
kit's Vbe extrapolates to about 1.09 V at 0 K and the two-diode term reads 1.30 V where the
plan took 1.25 V; and the replica's PMOS at 2.5 times the mirror's diode gave 1.13 mA a cell,
as the CB bases and the bleed take about 6 % of it.

Fix: the three lo_cm sizes refitted, within 14 mV of the plan at the five corners, and the
replica PMOS at 8/3 of the diode (160 um), 1.208 mA a cell at tt.

## Mixer CG spread: the operating point at 27 C stopped after the -40 C run

Cause: the mixer_spread deck runs one transient at each of -40, 27 and 125 C. Started from
the -40 C solution, the 27 C operating point failed: the HBTs' self-heating limiter received
NaN, and gmin and source stepping failed. With a reset before each run the temperature set
before it was lost, and all three runs read the same CG.

Fix: the deck resets the circuit and then sets the temperature, so each operating point is
found afresh at its own temperature. CG reads 12.94, 12.64 and 12.14 dB at -40, 27 and 125 C,
a spread of 0.81 dB (mixer_spread, tt, schematic).

## Mixer: I and Q collectors tied, both quads on one node

Cause: the branches of the note above split the signal ahead of their own noise. With the
collectors of each end tied into one node (x_p, x_n) and both quads on it, the node's
current goes at each instant to the quad device whose base is highest, so each output device
conducts for a quarter of the LO period. I and Q then share the input's signal and its noise,
and each channel converts 2 sqrt 2 / pi of the node current against the 2 / pi of half the
current before.

Fix: the gilbert cell is replaced by two leaves, `mixer_cb` (per end two 86 ohm R_E in
parallel and eight CB devices on x_p or x_n) and `mixer_quad`, instanced for I and Q. Each quad
position is four Nx = 1 instances, so that the 10 % area draw of each averages (I/Q balance is
now set by the crossing instants). The balun, R_L and the bias keep their sizes: each output
still carries 0.6 mA on average, and S11 reads -31.4 dB at tt as before (mixer_sp, schematic).
Results on the schematic at tt unless stated:

| Figure | Split branches (first cut) | Tied collectors |
|---|---|---|
| RF NF, source to the CB collectors (mixer_rf_noise) | 9.45 dB (one channel) | 4.49 dB, 6.19 dB at ss_hot |
| DSB NF estimate (mixer_noise) | 12.20 dB, 14.18 dB at ss_hot | 8.67 dB, 10.87 dB at ss_hot |
| Same, LO at -3 dBm, ss_hot | | 11.67 dB |
| CG (mixer_tran) | 12.64 dB | 15.53 dB |
| IIP3 at rfin (mixer_iip3, two tones at -20 dBm) | +5.37 dBm (input stage alone) | +4.55 dBm |

The mixer_rf_noise deck now runs the CB leaf with the real mixer_bias and reads the
differential current at x_p and x_n, which noiseless sources hold near the quads' emitter
level. The cost is run time: 32 quad instances in place of 8 took mixer_tran at tt from
66 to 138 CPU-s in its old 600 ns form.

## Mixer noise bench: frozen 25 % quads pull their outputs' DC level

Cause: with both quads on x_p and x_n, a frozen phase sends a node's whole current into one
output device, twice its time average. At tt the I outputs fell from 2.047 V to 1.594 V at
phase 0 and the Q outputs rose to 2.499 V, so every frozen point was read at the wrong
collector voltage (hand deck on the mixer_noise deck, tt, schematic).

Fix: each output is held at DC through 1 H to its level with the LO balanced, where each
node's current splits equally over its four devices. That level is 2.0473 V at tt, and the
transient's average is 2.0468 V (mixer_tran, tt, schematic). The bench also fails unless p
conducts for 25 +- 3 % of the period, since the swing check cannot tell a 25 % switch from a
50 % one.

## Mixer CG: two definitions

Cause: the noise bench took CG against half the source's EMF and mixer_tran against the
voltage at rfin. v(rfin) is 0.490 of the EMF at tt and 0.524 at ss_hot, so the two differed
by -0.18 dB at tt and +0.41 dB at ss_hot.

Fix: every bench divides by the RF amplitude at the mixer's rfin. The noise bench takes it
from the same .ac runs and reads 15.58 dB at tt against mixer_tran's 15.53 dB (schematic).

## Mixer noise tests: an ideal 25 % stand-in built from comparators

Cause: with the LO balanced no base is strictly highest, so every steering weight of a
comparator stand-in was 0, the held level came out at vcc and the test read CG 5 dB high.

Fix: the ideal stand-in steers smoothly with a 1 mV thermal voltage. The phase nearest a
crossing then keeps 4e-4 of the node current, and the bench reads pi^2/8 within 2e-3 dB.

## Mixer bias: a run with the start-up injector removed

A copy of mixer_bias without its injector MNI was ramped over 10 ns and 1 ms at the five
corners, with the LO sources at their DC level (mixer_startup deck, schematic, hand runs).
The cells stay dead: each quad carries at most 2.4 nA 1 us after the ramp, v_cb stays
under 52 mV and lo_cm sits at 1.53 to 1.83 V. The CB devices see at most 1.49 V (ff_hot, 1 ms
ramp), so none conducts by avalanche. On the 10 ns ramp the quads' collectors follow vcc
before x_p and x_n do, and their Vce reaches 2.45 V at ff_hot for the moment of the ramp;
the quads' own collector current was not probed in that run, only each cell's supply
current (0.55 mA at its peak, about what the 1 pF baseband loads draw at that slope).

The same 2.45 V appears at ff_hot on the 10 ns ramp with the injector in place, before the
cell snaps on, while the quads' bases and emitters have not yet risen; the quads carry no
bias current then, so the kit's BVcbo (3.8 V at least) rather than BVceo bounds it. The
mixer_vce_max row is read in the steady state with the LO running.

## Receiver: the node between the LNA and the mixer had no DC path

Cause: the LNA's Cout and the mixer's C_m leave the on-chip node between them, with the
planned line, without a DC path. At ff_hot the receiver's operating point failed as a
singular matrix at that node: dynamic and true gmin stepping and source stepping all failed,
and rx_function and rx_lna_vce_max had no value (signoff run of the mixer's configuration,
extracted LNA core, mixer schematics).

Fix: the node is held at vss by the rfin pad's 10 kohm rhigh in `amrova_rx`. It costs
0.022 dB of receiver gain at tt (31.766 to 31.743 dB, rx_tran), and its noise lies behind
the LNA's gain. The operating point converges at ff_hot (gain 31.27 dB, the LNA's largest Vce
1.33 V at -20 dBm).

## Mixer transient: the fit refused the swapped-quad fault's waveform

Cause: the fit of the baseband outputs checks that its residual stays under 1e-3 of the
largest component fitted, so that a tone left out is refused. With a quad's collectors
swapped the outputs still settle at the end of the 80 ns, and at ss_cold the tail left
3.9e-3, so mixer_cg had no value and the fault check did not count it as caught. On the
design the tail reaches 2.3e-4 (ss_cold, signoff run of the mixer's configuration).

Fix: the residual may reach 1e-2 of the largest component, where a tone left out still shows
(above about 1.4 % of it). The fault then reads a CG of -5.7 to -5.9 dB at tt, ss_cold and
ff_cold (post step on the fault's runs).

## Mixer transient: the probes named the first cut's cells

Cause: mixer_tran read xdut.xcore.xi.cascode_p and the other nets of the gilbert cell, which
the split into mixer_cb and two mixer_quad leaves removed. Fix: the deck probes x_p, x_n,
v_cb, the CB emitters, the outputs and each quad's lo_base_p and lo_base_n, and writes every
HBT's Vce and Vbc by name.

## Mixer transient: two bias HBTs left out of the largest Vce

Cause: ngspice writes a let that copies one node voltage as v(name), and the post step
matched only names beginning with vce_, so QA and QL2 (0.75 and 0.79 V) were silently
skipped. Fix: the post strips v(...) and requires the CB devices, both quads and the bias to
be present.

## Mixer transient: a whole IF period cost most of the configuration

Cause: each mixer_tran run held 100 ns of settling and a whole IF period (500 ns) at 25
points a LO period, 158 CPU-s at tt with the tied collectors, and the configuration runs it
about 60 times. Fix: 80 ns of settling (the output pole's tail, tau about 8 to 10 ns, is then
under 0.004 deg of I/Q phase) and a quarter IF period at 20 points a LO period, read by a
least-squares fit of DC, the IF and every LO harmonic with its sidebands; about 44 CPU-s a
run. Against the whole-period read on the same circuit (tt and samples 1 and 2, schematic):
I/Q gain within 0.003 dB, phase within 0.007 deg, offset within 0.015 mV, LO leak within
0.05 dB, Vce within 3 mV. CG reads 0.017 dB lower, which is the time step's doing (15.5165,
15.5337 and 15.5559 dB at 20, 25 and 40 points a period). rx_tran went from about 430 to
125 CPU-s and mixer_spread from 466 to 145.

## Mixer transient: a short window read the LO leak 60 dB high

Cause: a fit of DC, the RF, the leak and the image over 125 ns read -95 dBm on the balanced
circuit. The x_p and x_n ripple reaches rfin at 4 f_LO (53 uV) and 8 f_LO (13 uV), and left
out of the fit it leaned on tones that a quarter IF period separates only at a condition
number of 21. Fix: every LO harmonic below the steps' Nyquist frequency enters the fit with
its two sidebands; the samples' leak then reads within 0.05 dB of the whole-period read.

## Mixer transient at -10 dBm: conversion figures not readable in a quarter IF period

Cause: at -10 dBm the outputs swing 0.57 V peak with a 6 mV third harmonic, which leaned on
DC and the IF tone, so CG and offset moved by up to 0.5 dB and 30 mV with the window's start.
Fix: above -30 dBm at the source (-45 dBm for rx_tran) the post reads only headroom and
power. No row asks for CG or I/Q at those levels.

## Mixer headroom: the quads' Vbc at -10 dBm

At -10 dBm at rfin the outputs swing about 0.28 V a side at the IF, and a quad device whose
collector is at the IF's trough while its base is at the LO's peak is forward biased by
0.28 V at tt, 0.38 V at tt with +3 dBm of LO and 0.40 to 0.50 V at ss_hot (mixer_tran,
schematic). The headroom table of the plan leaves this swing out. The own Vbc rows are read
at the bench's small-signal level (-40 dBm), where the largest is 0.247 V (ss_cold, +3 dBm
of LO); Vce is read at -10 dBm. Not changed: a lower R_L would lift the collectors and cut
the swing, at the cost of CG and of the receiver's NF.

## Mixer post step: idle BLAS threads

Cause: the fits decompose 14,750 x 57 matrices, and OpenBLAS spun a thread per core, 28
CPU-s a run against 0.8 s on one thread. Fix: amrova.post sets one OpenBLAS thread before
numpy loads.

## Mixer start-up: the 1 ms ramp cost 22 CPU-minutes at 20 ns steps

Cause: the bias cell snaps on 1.08 to 1.55 V into the ramp, and the deck held 20 ns steps
over the whole 1 ms (50,000 points, 39 to 55 CPU-s a run) for a hazard that lies within
about 1 us of the snap. Longer steps stopped the run: Gear with a 100 ns cap at ff_hot and
ss_hot, backward Euler with a 10 us cap in sample 24, and with trtol=1 in sample 22. Each
time a step of 30 ns to 0.6 us near the snap failed Newton, and the retries started from a
solution that the HBTs' thermal limiter had left as NaN, so they failed down to 1e-17 s.

Fix: a triangle source on an idle node sets breakpoints at a rate that follows the I cell:
200 ns steps on the partly-on branch, and 10 ns from the point where the start-up node has
fallen 1 mV below its peak (8 to 17 us before the snap), so that no step tried there exceeds
20 ns; elsewhere only truncation error limits the step. The deck prints no figure if the run
stops short or if a step in the 3 us before the cell passed 0.3 mA was over 12 ns. Both ramps
with the LO at DC start from the exact zero state with uic. tail_ma matches the 20 ns deck to
8 digits at the five corners and in samples 1 to 5, a 1 ms run takes 3.3 to 4.8 CPU-s and
the whole bench 291 CPU-s (signoff sim, schematic). The first versions of the pacer failed
four ways (breakpoints 3 ps apart from a linear rate, a pace keyed to the start-up node's
fall that ended before the snap, a latch armed by a dip at 5 nA, and 40 ns steps tried at a
20 ns pace); each is mended in the deck. With the pacer active on the 10 ns ramp the LO row
moved from 1.20371 to 1.20539 mA, so the pacer is off for ramps of 1 us and less.

## Mixer operating points needed gmin stepping

Cause: at 27 C Newton from the kit's junction guesses does not settle the bias cell:
mixer_bw needed gmin stepping at tt and in 14 of 30 samples, mixer_noise in all 399 of its
operating points. At 125 C a lone npn13G2 between ideal sources needs gmin stepping from
about 110 C (80 C with self-heating, which also prints the limiter's NaN); copies of the card
without quasi-saturation, avalanche or tnf converge. Nodesets on all 219 mixer nodes at their
own solution still left gmin stepping at ss_hot and ff_hot.

Fix, in part: eight nodesets from the bias's levels (pg vdd - 1.02 V, cb vdd - 1.42 V, lo_cm
0.387 vdd + 0.86 V, nd 0.79 V, st 0.02 V, bl 0.74 V, ra 1.16 V, v_cb 1.0 V) in the mixer's
benches. tt, ss_cold, ff_cold and 30 of 30 samples converge directly with figures unchanged,
and mixer_noise at tt fell from 38 to 10 CPU-s. The 125 C corners and the receiver, whose
LNA core needs gmin stepping at tt on its own, keep it.

## Leaves typed out as grids

Cause: the bias leaves and the first mixer leaves were typed out by scripts as rows of the
kit's symbols with a net label on every pin and no wire, and lna_stage was written the same
way by hand, so none of them could be read as a circuit. Fix: all six leaves are drawn in
xschem with wires, and the scripts are gone. Each drawn leaf's netlist equals the one it
replaced, device by device and net by net (tests/test_leaf_netlists.py), so the layout, LVS
and every figure stand as they were. The start-up fault now stops the wire from MNI's drain
short of the pg bus in the drawing, in place of editing a device list.

## Two vcc straps 0.23 um apart beside each other (M2.e)

Cause: the layout script joined Metal2 pieces of one net only where they stood closer than
0.22 um, the plain spacing, so two vcc straps, each 0.40 um wide, were left 0.23 um apart
over a parallel run of 6.1 um, centred at (34.555, 291.62) um, under M2.e's 0.24 um beside a
line wider than 0.39 um. Neither the kit deck that the analog check runs nor
scripts/kit_rules.py flagged it: both ran the separation check with shielding on, and where
both lines are wide each line's own wide part lies on its edge and hides the pair. Fix: the
script joins pieces of one net closer than 0.24 um where either is wider than 0.39 um over
more than 1.0 um, and stops the build on two nets that close (tests/test_layout_notches.py);
the two vcc straps are now one piece. scripts/kit_rules.py measures without shielding and
prints each violation's place; its tests draw two wide lines facing each other at each
rule's space and a step either side. Run: make layout and make kit-rules (smallest M2.e space
0.290 um, no violation) and signoff run signoff/lna_core.toml (SIGNOFF PASS) on this tree;
the kit deck on a two-line test layout, flat and deep, by hand, not committed.

## The 1 ms start-up ramp stopped ngspice after the vcc straps were joined

Cause: with the two vcc straps joined, the startup deck's 1 ms ramp stopped with 'timestep
too small' at ss_cold (0.823 ms, 1.85 V) and at ff_hot (0.765 ms, 2.10 V), in the cell's snap,
while the run on the layout before passed at all 35 slow ramps. The deck's 200 ns cap does
not resolve the state before the snap: while the cell is partly on, Q1's current swings by
up to about 0.3 uA at about 3 MHz (ss_cold) and by tens of uA at about 1.2 MHz (ff_hot) for
tens of microseconds, in Gear runs at 20 ns as in trapezoidal runs at 200 ns. At the snap
ngspice cut the step down to 2.5e-19 s without converging, as the mixer's start-up deck
did on steps much over 20 ns there. Trials that did not hold:
a 100 ns cap (ss_hot stopped, the other 34 ran), the trapezoidal rule damped to xmu = 0.45 or
0.49 (the snap moved from 2.01 V to 2.43 V at ff_hot, and at tt the cell had not started at
the read), itl4 = 100 (ss_cold and ff_hot stopped at the same points) and rshunt = 1e12 (ss_hot stopped
at 100 ns). Fix: a step pacer, as in the mixer's deck: 20 ns steps from the first time Q1's
Vbe passes its value at about 1 uA until the supply draws 1 mA, the 200 ns cap elsewhere,
and no figure unless every step in the 2 us before Q1 passes 0.1 mA was at most 25 ns. Q1
now reaches half its final current about 24 mV of supply later than with 20 ns Gear steps
throughout (1.879 V against 1.856 V at ss_cold, 2.031 V against 2.007 V at ff_hot), and its
current 1 us after the ramp agrees with those runs to five figures at both corners.
A 1 ms run takes about 50 s in place of about 30 s. Run: the ss_cold and ff_hot run folders
of the failed CI run, by hand, one thread; then signoff sim of the startup bench at each of
the five corners with 30 samples each, on this tree.
