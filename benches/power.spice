dibtank active power from the gated supply at 3.9 GHz
.option num_threads=1
.param code=7 vtune_v=0.9
.include benches/macro.spice
Ven en_in 0 {vaon}

* 0.85 fC gives about 1 mV differential to start from the operating point.
Ikick tn tp pwl(0 0 0.05n 0 0.06n 42.5u 0.08n 42.5u 0.09n 0)

.tran 5p 40n
.control
run
write power.raw v(tp) v(tn) i(vdd)
.endc
.end
