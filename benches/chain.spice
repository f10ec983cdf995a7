dibtank chain, code 8 at 0.9 V tuning, counted at fdiv
.option num_threads=1 klu
.param code=8 vtune_v=0.9
.param t_kick=1.1n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 pwl(0 0 1n 0 1.05n {vaon})

.tran 5p 125n
.control
run
write chain.raw v(tp) v(tn) v(fdiv) v(en)
.endc
.end
