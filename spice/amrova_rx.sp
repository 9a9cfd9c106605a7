* the receiver: the LNA with its input pad, the on-chip line, and the mixer
.include amrova.sp
.include amrova_mixer.sp

* planned TopMetal2 line from the LNA's rfout to the mixer's rfin, 300 um long and 10 um
* wide, 9.5 um over the substrate: 124 pH, 0.33 ohm at 27 C, 35 fF of plate and edges that
* reach vss through the substrate under the line (3.3 kohm at the coils' sheet conductance)
.subckt rx_line a b vss
Lline a mid 124p
Rline mid b 0.33 tc1=3.8e-3
Ca a suba 17.5f
Rsuba suba vss 6.7k
Cb b subb 17.5f
Rsubb subb vss 6.7k
.ends rx_line

* the LNA's parts as in amrova, without its output pad: rfout is not bonded here
.subckt amrova_rx rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
Xcore rfin lb1 b1 e1 c2 vl lna_out vcc gl lna_core
Xlb lb1 b1 gl coil l={lb_l} rs={lb_rs} cs={lb_cs} cox={lb_cox} rsub={lb_rsub}
Xlc vl c2 gl coil l={lc_l} rs={lc_rs} cs={lc_cs} cox={lc_cox} rsub={lc_rsub}
Xle e1c gl gl coil l={le_l} rs={le_rs} cs={le_cs} cox={le_cox} rsub={le_rsub}
Lstrap e1 e1c {l_strap}
Lreturn gl vss {l_return}
Xpad_in rfin vcc vss rf_pad

* DC level of the on-chip node between the LNA's Cout and the mixer's C_m, which has no other
* DC path: the rfin pad's 10 kohm rhigh, 0.02 dB of gain across the 50 ohm node
Xdc lna_out vss vss rhigh w={pad_rdc_w} l={pad_rdc_l} m=1 b=0
Xline lna_out mix_in vss rx_line
Xmixer mix_in loip loin loqp loqn bbip bbin bbqp bbqn vcc vss amrova_mixer
.ends amrova_rx
