dibtank asleep, current from the gated supply
.option num_threads=1 klu
.param code=8 vtune_v=0.9
* No start-up charge falls inside this run.
.param t_kick=1u t_rekick=2u
.include benches/macro.spice
Ven en_in 0 0

.tran 50p 200n
.control
run
write sleep.raw i(vdd) i(vaon)
.endc
.end
