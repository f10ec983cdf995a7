dibtank frequency pushing by the gated supply near 3.9 GHz
.option num_threads=1
.param code=7 vtune_v=0.9
.csparam vdd_nominal={vdd}
.include benches/macro.spice
Ven en_in 0 {vaon}

* 0.85 fC gives about 1 mV differential to start from the operating point.
Ikick tn tp pwl(0 0 0.05n 0 0.06n 42.5u 0.08n 42.5u 0.09n 0)

.tran 5p 30n
.control
let supply = vdd_nominal - 0.05
alter Vdd dc = $&supply
run
write pushing_low.raw v(tp) v(tn)
let supply = vdd_nominal + 0.05
alter Vdd dc = $&supply
reset
run
write pushing_high.raw v(tp) v(tn)
.endc
.end
