dibtank differential swing at codes 0 and 15, 0.9 V tuning
.option num_threads=1 klu
.param code=0 vtune_v=0.9
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 30n
.control
run
write swing0.raw v(tp) v(tn) v(xdut.xtank.mp) v(xdut.xtank.mn)
alterparam code=15
reset
run
write swing15.raw v(tp) v(tn) v(xdut.xtank.mp) v(xdut.xtank.mn)
.endc
.end
