* the mixer's drawn block: the common-base pairs on the balun's two ends, whose collectors
* x_p and x_n carry both the I and the Q quad, and their bias
.subckt mixer_core e_p e_n tap loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
Xcb e_p e_n x_p x_n v_cb vss mixer_cb
Xqi x_p x_n loip loin bbip bbin lo_cm vcc vss mixer_quad
Xqq x_p x_n loqp loqn bbqp bbqn lo_cm vcc vss mixer_quad
Xbias tap v_cb lo_cm vcc vss mixer_bias
.ends mixer_core
