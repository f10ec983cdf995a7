dibtank device voltages at codes 0 and 15, 0.5 and 1.3 V tuning, and code 8 at 1.1 V
.option num_threads=1 klu
.param code=0 vtune_v=0.5
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
Ven en_in 0 {vaon}

.tran 5p 30n
.control
* The lumped extraction gives each kind of terminal on a tank net its own node: the bit 0 switch's
* drain and source on each bottom plate. cs is the shorted dummy's node, on the cs plate through 250 ohm.
set probes = "v(tp) v(tn) v(vtune) v(code0) v(xdut.xcore.cs) v(xdut.xcore.dp0_0__nfet_01v8_d1) v(xdut.xcore.dp0_0__nfet_01v8_s2) v(xdut.xcore.dn0_0__nfet_01v8_d1) v(xdut.xcore.dn0_0__nfet_01v8_s2)"
run
write stress_0_0.5.raw $probes
alterparam vtune_v=1.3
reset
run
write stress_0_1.3.raw $probes
alterparam code=15
alterparam vtune_v=0.5
reset
run
write stress_15_0.5.raw $probes
alterparam vtune_v=1.3
reset
run
write stress_15_1.3.raw $probes

* Lock point near the middle of the band
alterparam code=8
alterparam vtune_v=1.1
reset
run
write stress_8_1.1.raw $probes
.endc
.end
