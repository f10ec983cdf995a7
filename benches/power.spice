dibtank active power from the gated supply at 3.9 GHz
.option num_threads=1
.param code=7 vtune_v=0.9
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 40n
.control
run
write power.raw v(tp) v(tn) i(vdd)
.endc
.end
