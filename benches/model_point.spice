* Body of the model fit and comparison runs: the whole macro running from its operating point
* on a 50 mV differential kick, recorded for 22 ns.
.param t_kick=1u t_rekick=2u
.include benches/macro.spice
.param code_at_start=1
Ven en_in 0 {vaon}

.include benches/kick50.spice

.option klu
.tran 5p 22n
.control
run
write point.raw v(tp) v(tn)
.endc
