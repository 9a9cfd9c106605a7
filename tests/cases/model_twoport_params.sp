* coil values of the synthetic two-port in model_twoport.cir
.param lb_l=2.0e-9 le_l=60e-12 l_strap=20e-12 l_return=15e-12
.param lc_l=2.5e-9 lc_rs=5.0
