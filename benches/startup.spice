dibtank first start-up, code 15 at 1.3 V tuning
.option num_threads=1 klu
.param code=15 vtune_v=1.3
.param t_kick=1.1n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 pwl(0 0 1n 0 1.05n {vaon})

.tran 5p 45n
.control
run
write startup.raw v(tp) v(tn) v(en)
.endc
.end
