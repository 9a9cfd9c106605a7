* baseband tones with set I/Q errors and offsets behind RC filters, an RF source and an LO leak into rfin: test case for amrova.iq
.param f_lo=200e6 f_if=2e6 v_rf=0.02 v_lo=1 a_i=0.02 q_gain_db=0 q_phase_deg=0
.param a_q={a_i * pwr(10, q_gain_db / 20)}

* RF source into a matched input, and the LO leaking into it
vrf src 0 dc 0 sin(0 {v_rf} {f_lo + f_if})
rsrc src rfin 50
rterm rfin 0 50
vlo lo 0 dc 0 sin(0 {v_lo} {f_lo})
gleak 0 rfin lo 0 2u

* I as a cosine, Q leading it by 90 deg plus its error; offsets +10 mV on I, -15 mV on Q; ripple at 2 f_LO + f_IF
vip ip 0 dc 5m sin(5m {a_i / 2} {f_if} 0 0 90)
vin in 0 dc -5m sin(-5m {a_i / 2} {f_if} 0 0 270)
vqp qp 0 dc -7.5m sin(-7.5m {a_q / 2} {f_if} 0 0 {180 + q_phase_deg})
vqn qn 0 dc 7.5m sin(7.5m {a_q / 2} {f_if} 0 0 {q_phase_deg})
vrip ip ipr dc 0 sin(0 2m {2 * f_lo + f_if})
vrin in inr dc 0 sin(0 2m {2 * f_lo + f_if} 0 0 180)
vrqp qp qpr dc 0 sin(0 2m {2 * f_lo + f_if} 0 0 90)
vrqn qn qnr dc 0 sin(0 2m {2 * f_lo + f_if} 0 0 270)
rip ipr bbip 1k
rin inr bbin 1k
rqp qpr bbqp 1k
rqn qnr bbqn 1k
cip bbip 0 8p
cin bbin 0 8p
cqp bbqp 0 8p
cqn bbqn 0 8p

.tran {1 / f_lo / 25} {100n + 1 / f_if} 0 {1 / f_lo / 25}
.control
run
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
write iq_tones.raw v(src) v(rfin) bbi bbq
.endc
.end
