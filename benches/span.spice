* Body of span_low and span_high: running from the operating point, counted at fdiv.
.include benches/macro.spice
Ven en_in 0 {vaon}

* 0.85 fC pushed into tp and pulled from tn gives about 1 mV differential.
Ikick tn tp pwl(0 0 0.05n 0 0.06n 42.5u 0.08n 42.5u 0.09n 0)

.tran 5p 100n
.control
run
write span.raw v(tp) v(tn) v(fdiv)
.endc
