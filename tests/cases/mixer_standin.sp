* stand-in for the mixer, same ports: ideal tanh quads behind a noiseless Gm, with a band-limited input
* noise, a quad noise that peaks at the crossings and a noisy R_L || C_L load (test case for benches/mixer_noise.py)
.subckt amrova_mixer rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
.param gm=40m gi=30m gq=20m vt=25.85m

* noiseless input match and LO terminations
rterm rfin vss 50 noisy=0
rtip loip vss 50 noisy=0
rtin loin vss 50 noisy=0
rtqp loqp vss 50 noisy=0
rtqn loqn vss 50 noisy=0

* input noise, 2.65 GHz wide, and quad noise
rni ni vss 200
cni ni vss 0.3p
rnq nq vss 200
cnq nq vss 0.3p
rqi qi vss 100
rqq qq vss 100

* quads: current into each plus output and out of each minus output
bip vss bbip i = 0.5 * (tanh((v(loip) - v(loin)) / (2 * vt)) * (gm * v(rfin) + gi * v(ni)) + gq * v(qi) / cosh((v(loip) - v(loin)) / (2 * vt))^2)
bin bbin vss i = 0.5 * (tanh((v(loip) - v(loin)) / (2 * vt)) * (gm * v(rfin) + gi * v(ni)) + gq * v(qi) / cosh((v(loip) - v(loin)) / (2 * vt))^2)
bqp vss bbqp i = 0.5 * (tanh((v(loqp) - v(loqn)) / (2 * vt)) * (gm * v(rfin) + gi * v(nq)) + gq * v(qq) / cosh((v(loqp) - v(loqn)) / (2 * vt))^2)
bqn bbqn vss i = 0.5 * (tanh((v(loqp) - v(loqn)) / (2 * vt)) * (gm * v(rfin) + gi * v(nq)) + gq * v(qq) / cosh((v(loqp) - v(loqn)) / (2 * vt))^2)

* bias current and load
iip bbip vss 0.6m
iin bbin vss 0.6m
iqp bbqp vss 0.6m
iqn bbqn vss 0.6m
rlip vcc bbip 650
rlin vcc bbin 650
rlqp vcc bbqp 650
rlqn vcc bbqn 650
clip vcc bbip 12p
clin vcc bbin 12p
clqp vcc bbqp 12p
clqn vcc bbqn 12p
.ends amrova_mixer
