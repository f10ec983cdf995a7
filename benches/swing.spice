dibtank differential swing at codes 0 and 15, 0.9 V tuning
.option num_threads=1
.param code=0 vtune_v=0.9
.include benches/macro.spice
Ven en_in 0 {vaon}

* 0.85 fC gives about 1 mV differential to start from the operating point.
Ikick tn tp pwl(0 0 0.05n 0 0.06n 42.5u 0.08n 42.5u 0.09n 0)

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
