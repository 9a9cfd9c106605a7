* the mixer: its input (balun and matching MIMs) outside the drawn core
.include mixer_input.sp
.include mixer_core.sp

.subckt amrova_mixer rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
Xinput rfin e_p e_n tap vss mixer_input
Xcore e_p e_n tap loip loin loqp loqn bbip bbin bbqp bbqn vcc vss mixer_core
.ends amrova_mixer
