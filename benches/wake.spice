dibtank wake on the held code after a 60 ns sleep, code 15 at 1.3 V tuning
.option num_threads=1
.param code=15 vtune_v=1.3
.include benches/macro.spice
Ven en_in 0 pwl(0 {vaon} 40n {vaon} 40.05n 0 100n 0 100.05n {vaon})

* 0.85 fC at each enable edge gives about 1 mV differential.
Ikick tn tp pwl(0 0 0.05n 0 0.06n 42.5u 0.08n 42.5u 0.09n 0 100.1n 0 100.11n 42.5u 100.13n 42.5u 100.14n 0)

.tran 5p 170n
.control
run
write wake.raw v(tp) v(tn) v(en) v(fdiv) v(xdut.d16) v(xdut.bp) v(xdut.bn) v(xdut.vdd_presc) v(xdut.xiso.sleep)
.endc
.end
