dibtank differential swing at code 15 alone, 0.9 V tuning, for the rows that need only this code
.option num_threads=1 klu
.param code=15 vtune_v=0.9
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 30n
.control
run
write swing.raw v(tp) v(tn) v(xdut.xtank.mp) v(xdut.xtank.mn)
.endc
.end
