Design review
=============

The plan was reviewed before design work by reading and hand calculation, without
simulation (cases R1 to R14; G1 came from a later reading of the plan). A second round read
the built first cut at every corner's operating point, with short runs, together with the
plan for the layout and the model (cases B1 to B4, L1 to L3 and L5). A third round ran
copies of the signed-off design on its extracted core, mostly at tt, and asked what a real
die adds (cases P1 to P5). The table keeps each fault that held, with the fix that the
design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - A collector load of about 150 ohm gives 16 dB and a Q2 swing that takes Vce2 to 1.62 V
       at ff_cold with -20 dBm; a coil-loss load makes S21 follow TopMetal2's 3800 ppm/K.
     - serious
     - R_L, about 40 ohm of rppd, from vl to c2 in parallel with the 50 ohm port sets
       Rc near 23 ohm. Lc only resonates c2.
     - rows vce_max (every corner) and s21_spread
   * - R2
     - With the PTAT cell dead, Q1's base has no DC path and Q1 conducts by open-base
       avalanche at 2.5 to 2.75 V, so a start-up check passes with the bias dead.
     - serious
     - A bleed resistor at the helper emitter holds Q1's base to vss in every state. The
       start-up floor is 2 mA.
     - rows startup and startup_mismatch; a recorded run with the start-up branch removed
       (design notes, section "Dead bias state left Vce1 above 1.6 V")
   * - R3
     - A bypass MIM on the helper emitter puts a pole near 48 MHz inside the helper loop,
       leaving under 15 deg of phase margin.
     - serious
     - The choke is split, R1, C_F to vss, R2 to b1, so C_F is outside the loop; the loop is
       compensated at the helper base.
     - row helper_loop_pm (every corner)
   * - R4
     - A planted fault that moves the delta-Vbe resistor latches the cell high, so a
       minimum-current check still passes.
     - serious
     - The start-up fault is the start-up branch's output left unconnected.
     - the faults check of the IP's configuration (startup row at every corner, extracted
       core)
   * - R5
     - Q1's base current through the rhigh choke drops 15 to 54 mV that Qref does not see, so
       Q1 runs between 2.6 and 11.2 mA over corners.
     - serious
     - An rhigh of M x R_choke of the same width sits in Qref's base, beside the choke.
     - rows s21 and nf (every corner); ic1_ma printed by the tran bench
   * - R6
     - With Lb near 2 nH, an Le of 0.32 nH gives Re(Zin) near 245 ohm; the consistent Le is
       tens of picohenries, comparable to the wiring.
     - serious
     - Le_target comes from the resonance equation, and the generator of the parameter file
       fails when L_wire exceeds half of Le_target or the coil falls below the model's range.
     - row s11 (every corner); tests of the generator on a bar of known inductance and on
       both guards
   * - R7
     - The PTAT drop across R_D is largest when hot, so at ss_hot Vce1 falls to 0.55 V.
     - serious
     - Drop of 0.30, 0.38 and 0.50 V at -40, 27 and 125 C with Vce2 near 1.05 V.
     - rows s21 and nf at ss_hot
   * - R8
     - At ss_hot F-1 grows about 1.8 times, so a 2.5 dB typical target misses 4 dB.
     - minor
     - Typical target 2.2 dB; Q1 built as four Nx=5 instances for rb + re.
     - rows nf and nf_stretch
   * - R9
     - The listed currents summed to 6.7 mA, not the stated total.
     - minor
     - Power budget restated, 7.5 mA and 18.8 mW.
     - row power
   * - R10
     - Input P1dB is set by the input's current gain, near -25 dBm.
     - minor
     - Target restated; the stretch row stays printed.
     - row ip1db_stretch
   * - R11
     - A temperature change inside one run that did not take would read 0 dB spread.
     - minor
     - The spread bench writes Q1's Vbe at each temperature and its post step fails unless
       the three differ.
     - test of the spread extractor on equal Vbe
   * - R12
     - The HBT current limit was mis-cited.
     - minor
     - The model card's range, Ic below 3 mA x Nx per device, is used.
     - ic1_ma at ff_hot
   * - R13
     - Thirty-five 1 ms start-up runs dominate CI's time.
     - minor
     - The start-up deck sets its largest step from the ramp time.
     - CI's duration, recorded in the README
   * - R14
     - Each npn13G2 instance has its own 10 % area sigma, so Q1 of two instances against
       Qref of one gives a 12 % current sigma.
     - serious
     - Q1 four Nx=5 instances, Qref four Nx=1 (M = 5), and several instances on each side
       of the delta-Vbe pair.
     - rows s21_mismatch, s11_mismatch, nf_mismatch, startup_mismatch
   * - G1
     - The ground return from the Le coil to the gnd pin was lumped in series with e1. The
       coil sits against the core's gnd, so the collector current that R_L takes returns
       through C_D to the core's gnd and never flows in that return: with 20 pH of return
       the real Le is about 18 % below the simulated one.
     - serious
     - The return is its own inductance between the local ground of core and coils and
       the vss pin, and only the strap is in series with e1. The generator counts the return
       at its share of the emitter current when it sizes the coil.
     - row s11 (every corner); test of the generator's sum
   * - B1
     - At 2.25 V the bias lost its headroom. At ss_hot the PMOS that sources iref was in
       triode (|Vds| 0.381 V, Vdsat 0.411 V) and the helper loop's DC gain fell from 25.6
       to 2.5. At ss_cold Vbe(Q1) + Vbe(helper) + Vbe(QD) was 2.54 V, so the helper's
       base-collector junction was forward-biased by 0.39 V.
     - serious
     - The choke is four rhigh units and Qref's base string twenty. The helper's collector
       is fed from vcc through a 17 kohm rppd with the diode QD across it. MPA, MPB and MPI
       are wider, and RSA and RSB 6.6 kohm.
     - rows mos_margin and vbc_max of the project's own configuration (margins bench, every
       corner, extracted core); the crossing table
   * - B2
     - At ff_hot the helper loop's return ratio was -2990 at 1 Hz, so the broken loop was
       unstable by itself, and the loop bench's 87.5 deg came from re-wrapping the phase.
     - serious
     - A 20 kohm rhigh from iref to vss outweighs Qref's negative electrothermal output
       conductance, so the return ratio is positive at low frequency at every corner. The
       loop bench no longer wraps the phase, prints no margin for a negative return ratio
       and then fails unless a kick settles, and prints the settling time at every corner.
     - rows helper_loop_pm and helper_settle (every corner, extracted core); tests of the
       phase-margin and settling code, a negative return ratio among them
   * - B3
     - The Le budget counted the ground return at 0.44 of its inductance, the share for a
       40 ohm load, while the built load is about 80 ohm beside the Lc tank.
     - minor
     - The generator computes the share from R_L and Lc's parallel resistance against the
       50 ohm port (0.60).
     - test of the share in the generator's tests; row s11 (every corner)
   * - B4
     - The loop bench typed its own copy of the top level, with an ideal ground and no
       return inductance, so a change of the IP's top level did not reach it.
     - minor
     - The loop and margins benches derive their decks from the IP's top level and
       substitute only a broken copy of the core.
     - rows helper_loop_pm, ptat_loop_gain, mos_margin (every corner)
   * - L1
     - Once the core is drawn every row runs on the extracted layout, so a start-up fault
       that edits only the schematic is not seen, and one that edits only the layout fails
       LVS.
     - serious
     - The fault edits the bias's device list; the schematic is typed out again from it and
       the layout script takes its devices and nets from the netlists, so LVS still matches.
       Every net that a bench probes is labelled in the top cell.
     - the faults check of the drawn configuration (startup row, every corner, extracted)
   * - L2
     - A substrate tie removed beside Q1 cannot break LU.b, because the npn13G2 cell draws
       its own p+ ring, which is a tie.
     - serious
     - The layout fault removes the only tie beside the group of bias NMOS, whose N+ areas
       then lie over 100 um from every other tie.
     - the faults check of the core's configuration (the kit's DRC deck and the project's
       kit-rule script); tests of that script with an HBT and its own ring
   * - L3
     - The loop bench looked for the leaves' subcircuits and instance names, which the flat,
       renumbered extracted core does not have.
     - serious
     - The loop and margins benches flatten the netlist that they are given and find each
       device by its terminals, treating the fingers of one drawn MOS as one device.
     - rows helper_loop_pm, ptat_loop_gain, helper_settle, mos_margin and vbc_max on the
       extracted core; tests on a hierarchical and a flat netlist
   * - L5
     - A fault on the Lb or Lc coil moves S21 by under 0.5 dB, so the model's agreement row
       would not catch it.
     - minor
     - The circuit fault that the model must see types the Le coil at least 17 pH off the
       parameter file. As first built it typed the whole emitter target (102.1 pH) in place
       of the coil's 76.8 pH, 25.3 pH off. Since the strap is fed from its centre (5.5 pH in
       place of 17.8 pH) the same fault is 103.3 against 90.3 pH, 13.0 pH off, under the
       17 pH asked here, and it is not caught: open, listed in the pending list.
     - row model_s21 and fault le_coil_off: 0.32 to 0.49 dB over the five corners with the
       fault, against 0.035 dB at most without it (extracted core, whole CI run at 4937e61);
       first built, 0.61 to 0.90 dB
   * - P1
     - ngspice takes a node named gnd as the global ground even where it is a subcircuit's
       port, so the IP's, the core's and the coils' ground were all node 0. The core's
       ground was ideal, the return inductor carried Le's current alone, and no bench could
       place a package under the die. With 100 pH from the IP's ground to the board's, S21
       fell to 13.65 dB at ss_hot and S11 rose to -12.6 dB at ff_cold; 300 pH took K to 0.77
       at ff_cold.
     - serious
     - The IP's ground net is vss in every leaf, netlist, coil and layout label, and the
       benches reach it through what they model between the IP and the board. The package
       configuration joins vss to the bench ground through 100 pH and feeds vcc through
       1 nH, and the datasheet gives the largest ground inductance that keeps every package
       row at the worst corner.
     - test that no IP netlist, schematic or extracted, names a node gnd or 0; rows
       package_s21, package_nf, package_s11, package_rollett_k and package_delta (every
       corner, extracted core); the ground-inductance sweep record
   * - P2
     - rfin and rfout had neither a pad nor ESD protection, and rfin had no DC path, so an
       operating point of the IP alone was singular at rfin. Pad and diodes add about 0.1 pF
       at each RF pin, which the match did not carry.
     - serious
     - Each RF pin carries an 80 um TopMetal2 pad, the kit's diodevdd_2kv and diodevss_2kv
       and a 10 kohm rhigh to vss, outside the drawn core. The plate (37.0 fF) is not
       shielded and reaches vss through the substrate under it (1563 ohm); the diodes add
       51.2 fF at 2.5 V. A shielded plate, tied stiffly to vss, closed a loop with the
       package's ground inductance that cut K below 1 (0.785 at tt with 100 pH). The
       generator counts the pad's admittance when it closes the match and the Le budget,
       and the model carries it as a shunt at each port. The supply clamp is the chip's.
     - every row of the IP's configuration, re-run with the pads; tests of the pad estimate
       and of the re-closed match in the generator's tests; model tests with the pads
   * - P3
     - The e1 strap was one 61.6 um bar that Q1's four instances tapped at about 6, 21, 36
       and 50 um, while a single 33 um bar was simulated, so the four saw unequal
       degeneration that no bench saw.
     - minor
     - The strap is fed from its centre. Each pair of Q1's stacks shares a bar and a stub to
       a feed bar that carries the e1 pin at its middle, so every path is 37.2 um long; with
       the mutual terms the four paths are 22.4, 21.4, 21.4 and 22.4 pH. The layout script
       prints all four and the generator fails when they differ by more than 10 %.
     - tests of the path inductances against Neumann's integral and of the 10 % rule (a
       centre-fed and an end-fed strap); DRC and LVS of the core's configuration
   * - P4
     - The S21 peak near 4.2 GHz was read in the datasheet as a mistuning.
     - minor
     - No retune. Im(Zin) crosses zero just below the band, the input loop's Q is about 1
       and the output is a high-pass, so S21 peaks below the band by design. The datasheet
       gives the reason with its figures.
     - the datasheet's plots section (run B)
   * - P5
     - Q1's and Qref's instances sat end to end without end dummies, so the outer instances
       saw a different neighbourhood from the inner ones.
     - minor
     - An Nx=5 dummy at each end of Q1's row and an Nx=1 dummy at each end of Qref's, every
       pin on vss. The instances are not interleaved, which keeps the e1 taps symmetric
       about the feed.
     - LVS of the core's configuration (the dummies are in the schematics)

The mixer
---------

The mixer's plan was read twice before its first cut (cases M1 to M5, then M6 to M10, each
worked by hand and with small decks on the kit's cards). The first cut of its input stage
then found M11, and the review of the revised plan M12 to M15. Figures are from the signoff
run of the mixer's configuration at e50ba0c unless stated. Rows whose cover says "pending"
name a bench or row not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 40 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A 50 ohm resistor across the input with resistive degeneration gives an RF NF near
       12.8 dB at tt and 14.2 dB at ss_hot.
     - serious
     - A transformer balun into common-base branches, whose input resistance is the
       termination; no resistor in the RF path.
     - mixer_rf_noise bench (4.49 dB at tt with the collectors tied, schematic); row mixer_nf
   * - M2
     - The card's ohmic emitter resistance and the switching loss put CG at 9.45 dB at
       ss_hot with -3 dBm of LO.
     - serious
     - CB input with R_L of 750 ohm and C_L for a 20 MHz pole; CG 12.1 to 12.9 dB over the
       corners in a first transient of the cell.
     - row mixer_cg (15.52 dB at tt, 14.65 dB at ss_hot, mixer_tran, schematic)
   * - M3
     - A MOS tail fails the 0.1 V saturation margin at 125 C.
     - serious
     - An rppd tail at the balun's centre tap, no MOS in the tail.
     - mixer_bias (the tail is an rppd)
   * - M4
     - The frozen-LO noise method read 0.61 dB for an ideal switch and left out the load.
     - minor
     - The white part from the phase average, harmonics at f_LO, 3 f_LO and 5 f_LO, 128
       even phases.
     - tests of amrova/mixer_noise.py (pi^2/8 within 0.001 dB, 0 dB behind a band-pass)
   * - M5
     - A 1 ms start-up ramp with the LO running is 1.5e8 points.
     - minor
     - The start-up rows hold the LO sources at their DC level; an own row runs the 10 ns
       ramp with the LO running at tt.
     - rows mixer_startup and mixer_startup_mismatch; own row mixer_startup_lo (1.204 mA)
   * - M6
     - I and Q branches sharing a node split their current by the HBTs' 10 % area draw
       (worst 2.12 dB of 30).
     - serious
     - An 86 ohm rppd R_E in each branch and four Nx = 1 instances a branch; moot since
       the collectors are tied (M11), and the mixer_split bench went with the split.
     - none needed
   * - M7
     - A matched CB input without degeneration has an IIP3 near -6 dBm.
     - serious
     - The emitter rppd raises the branch's degeneration to about 6.6.
     - row mixer_iip3 (+4.55 dBm at tt, two tones on the whole mixer, schematic)
   * - M8
     - The LO taken as rms and a Vbe 85 mV high put the CB's Vce at 1.62 V at ff_cold with
       +3 dBm of LO.
     - serious
     - lo_cm follows the collectors' level less 0.1 V + 0.6 (vcc - 2.25 V).
     - row mixer_vce_max (1.45 V at ff_cold with -10 dBm at rfin, mixer_tran, schematic);
       own rows mixer_vce_max_lo, mixer_vbc_max_lo and mixer_mos_margin_lo at +3 and -3 dBm
   * - M9
     - 1.04 mA a cell fell to 0.742 mA at ss_cold against the start-up row's 0.75 mA; the
       LNA's Vce at -20 dBm was shown only into 50 ohm.
     - serious
     - 0.6 mA a CB branch, 1.2 mA a cell; the LNA's Vce in the receiver as an own row.
     - row mixer_startup (0.855 mA at ss_cold); own row rx_lna_vce_max (1.457 V at
       ff_cold, -20 dBm)
   * - M10
     - A 1:1, k = 0.7 balun cannot match through one MIM.
     - serious
     - A balun with two MIMs near the bound: 1.244 dB against 1.237 dB.
     - row mixer_s11 (-31.4 dB at tt, mixer_sp, schematic)
   * - M11
     - Each end of the secondary feeds an I and a Q branch; a branch takes half the signal
       but keeps its own noise, so one channel's RF NF is 9.45 dB at tt and 11.2 dB at
       ss_hot, where the plan counted about 3 dB. The DSB NF estimate reads 12.20 dB at tt.
     - serious
     - The CB collectors at each end are tied into x_p and x_n and both quads sit on them
       (25 % steering); the input is the mixer_cb leaf, the quads two mixer_quad leaves.
     - row mixer_nf; mixer_rf_noise bench (4.49 dB at tt, 6.19 dB at ss_hot, schematic)
   * - M12
     - With 25 % steering I/Q balance is timing: one Nx = 2 device a quad position gave
       0.298 dB worst of 10 samples.
     - serious
     - Four Nx = 1 instances a quad position, so that each position averages four area
       draws. The LO's swing at the bases is not yet raised, and the LO balance record is
       not yet made.
     - rows iq_gain (0.196 dB worst of 30), iq_phase and bb_offset in 30 samples; the LO
       balance record pending
   * - M13
     - A frozen 25 % quad puts the node's whole current into one output and pulls its DC
       level about 0.45 V down, so the frozen points are wrong.
     - serious
     - The noise bench holds each output through 1 H at its level with the LO balanced
       (2.0473 V at tt against the transient's 2.0468 V) and fails unless p conducts for
       25 +- 3 % of the period.
     - tests of amrova/mixer_noise.py and benches/mixer_noise.py (pi^2/8 for an ideal 25 %
       switch, a 50 % switch refused); row mixer_nf
   * - M14
     - mixer_cg took the voltage at rfin and the noise bench half the source's EMF.
     - minor
     - Every bench divides by the RF amplitude at the mixer's rfin.
     - mixer_noise prints cg_db (15.58 dB at tt against mixer_tran's 15.53 dB, schematic)
   * - M15
     - The operating points of mixer_tran and rx_tran need dynamic gmin stepping and print
       "temperature limiting function received NaN".
     - minor
     - Nodesets from the bias's levels make the mixer's operating points converge directly
       at tt, ss_cold, ff_cold and in 30 samples. At 125 C a lone npn13G2 needs gmin
       stepping with the kit's card, and the LNA core needs it at tt on its own: open. The
       receiver's operating point at ff_hot had failed outright, from a node without a DC
       path between the LNA and the mixer (design notes).
     - pending (mixer_op_gmin)
   * - S1
     - The xschem leaves were typed out by scripts as grids of devices with a label on every
       pin and no wire, which a reviewer cannot read as circuits.
     - serious (style)
     - Every leaf (lna_stage, ptat_bias, bias_mirror, mixer_cb, mixer_quad, mixer_bias) is
       drawn by hand with wires, ports at the edges and each size's reason beside its
       device; the scripts that typed them out are removed.
     - tests/test_leaf_netlists.py (each drawn leaf equals the netlist it replaced); LVS of
       lna_core

