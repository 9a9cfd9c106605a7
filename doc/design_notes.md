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
