dibtank extracted core with its tank and buffer load, differential swing at codes 0 and 15, 0.9 V tuning
.option num_threads=1
.param code=0 vtune_v=0.9
.include cells/tank.spice
.include cells/en_driver.spice
.include cells/presc_header.spice
.include cells/buffer.spice
.include cells/cml_div2.spice

* CORE, TANK AND ITS LOAD
* The buffers keep their own header and divider load, as in the macro, so the tank sees the same input load.
.subckt core_load tp tn vtune en code0 code1 code2 code3 vdd vaon vss
Xcore tp tn vtune hdr_gate code0 code1 code2 code3 vdd vaon vss vco_core
Xtank tp tn vss tank
Cwp tp vss 20f  ; top-metal runs to the inductor and the buffers
Cwn tn vss 20f
Xdrv en hdr_gate vdd vss en_driver
Xphdr hdr_gate vdd vdd_presc presc_header
Xbufp tp bp vdd_presc vss buffer
Xbufn tn bn vdd_presc vss buffer
Xdiv bp bn d2p d2n vdd_presc vss cml_div2
.ends core_load

.param t_kick=0.05n t_rekick=1u
.include benches/stimulus.spice
Ven en_in 0 {vaon}

Xdut tp tn vtune en code0 code1 code2 code3 vdd vaon 0 core_load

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
