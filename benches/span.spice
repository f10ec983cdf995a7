* Body of span_low and span_high: running from the operating point, counted at fdiv.
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 100n
.control
run
write span.raw v(tp) v(tn) v(fdiv)
.endc
