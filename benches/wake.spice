dibtank wake on the held code after a 60 ns sleep, code 15 at 1.3 V tuning
.option num_threads=1 klu
.param code=15 vtune_v=1.3
.param t_kick=0.05n t_rekick=100.1n
.include benches/macro.spice
Ven en_in 0 pwl(0 {vaon} 40n {vaon} 40.05n 0 100n 0 100.05n {vaon})

.tran 5p 170n
.control
run
write wake.raw v(tp) v(tn) v(en) v(fdiv) v(xdut.d16) v(xdut.bp) v(xdut.bn) v(xdut.vdd_presc) v(xdut.xiso.sleep) i(vaon)
.endc
.end
