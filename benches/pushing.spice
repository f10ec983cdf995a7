dibtank frequency pushing by the gated supply near 3.9 GHz
.option num_threads=1 klu
.param code=7 vtune_v=0.9
.csparam vdd_nominal={vdd}
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 30n
.control
let supply = vdd_nominal - 0.05
alter Vdd dc = $&supply
run
write pushing_low.raw v(tp) v(tn) v(vdd)
* reset restores the netlist's source values, so the supply is altered after it.
reset
let supply = vdd_nominal + 0.05
alter Vdd dc = $&supply
run
write pushing_high.raw v(tp) v(tn) v(vdd)
.endc
.end
