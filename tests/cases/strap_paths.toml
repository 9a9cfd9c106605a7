# strap path tables for the 10 % rule of scripts/gen_params.py: the largest path against the
# smallest, in length and in inductance; error is the text the generator must print

[[case]]
name = "centre feed as drawn"
length_um = [37.2, 37.2, 37.2, 37.2]
inductance_ph = [22.40, 21.44, 21.44, 22.40]

[[case]]
name = "inductance 9.9 % apart"
length_um = [37.2, 37.2, 37.2, 37.2]
inductance_ph = [21.98, 20.0, 20.0, 21.98]

[[case]]
name = "inductance 10.1 % apart"
length_um = [37.2, 37.2, 37.2, 37.2]
inductance_ph = [22.02, 20.0, 20.0, 22.02]
error = "differ by 10.1 % in inductance_ph"

[[case]]
name = "length 12 % apart"
length_um = [41.664, 37.2, 37.2, 41.664]
inductance_ph = [22.0, 21.5, 21.5, 22.0]
error = "differ by 12.0 % in length_um"

# taps 14.8 um apart on one bar, the pin 2 um beyond the first stack: the first cut's feed
[[case]]
name = "end feed"
length_um = [11.05, 25.85, 40.65, 55.45]
inductance_ph = [23.65, 52.02, 73.59, 87.07]
error = "differ by 401.8 % in length_um"

[[case]]
name = "no path"
length_um = []
inductance_ph = []
error = "holds no path"

[[case]]
name = "zero inductance"
length_um = [37.2, 37.2, 37.2, 37.2]
inductance_ph = [0.0, 21.44, 21.44, 22.40]
error = "without a positive inductance_ph"
