dibtank chain, code 8 at 0.9 V tuning, counted at fdiv
.option num_threads=1
.param code=8 vtune_v=0.9
.include benches/macro.spice
Ven en_in 0 pwl(0 0 1n 0 1.05n {vaon})

* 0.85 fC pushed into tp and pulled from tn gives about 1 mV differential on 1.7 pF a side.
Ikick tn tp pwl(0 0 1.1n 0 1.11n 42.5u 1.13n 42.5u 1.14n 0)

.tran 5p 125n
.control
run
write chain.raw v(tp) v(tn) v(fdiv) v(en)
.endc
.end
