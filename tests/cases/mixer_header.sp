* header for the stand-in mixer: typical, no kit models
.temp 27
.param vdd=2.5
