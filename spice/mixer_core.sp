* the mixer's drawn block: the I and Q cells on the balun's two ends, and their bias
.subckt mixer_core e_p e_n tap loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
Xi e_p e_n loip loin bbip bbin v_cb lo_cm vcc vss gilbert
Xq e_p e_n loqp loqn bbqp bbqn v_cb lo_cm vcc vss gilbert
Xbias tap v_cb lo_cm vcc vss mixer_bias
.ends mixer_core
