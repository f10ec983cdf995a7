* Body of the core's swing runs: the core with its tank and buffer load, one code at 0.9 V tuning,
* started on the 1 mV kick and recorded for 30 ns.
.param t_kick=0.05n t_rekick=1u
.include benches/core_bench.spice
Ven en_in 0 {vaon}

.option klu
.tran 5p 30n
.control
run
write swing.raw v(tp) v(tn) v(xdut.xtank.mp) v(xdut.xtank.mn)
.endc
