dibtank first start-up, code 15 at 1.3 V tuning
.option num_threads=1
.param code=15 vtune_v=1.3
.include benches/macro.spice
Ven en_in 0 pwl(0 0 1n 0 1.05n {vaon})

* 0.85 fC at the enable edge gives about 1 mV differential.
Ikick tn tp pwl(0 0 1.1n 0 1.11n 42.5u 1.13n 42.5u 1.14n 0)

.tran 5p 45n
.control
run
write startup.raw v(tp) v(tn) v(en)
.endc
.end
