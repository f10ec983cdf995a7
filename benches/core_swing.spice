dibtank extracted core with its tank and buffer load, differential swing at codes 0 and 15, 0.9 V tuning
.option num_threads=1
.param code=0 vtune_v=0.9
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}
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

* SUPPLIES
Vdd vdd 0 {vdd}
Vaon vaon 0 {vaon}

* CONTROLS THROUGH KIT BUFFERS ON VAON
Ven en_in 0 {vaon}
Xen en_in 0 0 vaon vaon en sky130_fd_sc_hd__buf_2
Vc0 c0_in 0 pwl(0 0 0.1n 0 0.15n {b0*vaon})
Vc1 c1_in 0 pwl(0 0 0.1n 0 0.15n {b1*vaon})
Vc2 c2_in 0 pwl(0 0 0.1n 0 0.15n {b2*vaon})
Vc3 c3_in 0 pwl(0 0 0.1n 0 0.15n {b3*vaon})
Xc0 c0_in 0 0 vaon vaon code0 sky130_fd_sc_hd__buf_2
Xc1 c1_in 0 0 vaon vaon code1 sky130_fd_sc_hd__buf_2
Xc2 c2_in 0 0 vaon vaon code2 sky130_fd_sc_hd__buf_2
Xc3 c3_in 0 0 vaon vaon code3 sky130_fd_sc_hd__buf_2

* LOOP FILTER IMPEDANCE
Vtune vtune_in 0 {vtune_v}
Rloop vtune_in vtune 1k
Cloop vtune 0 2p

Xdut tp tn vtune en code0 code1 code2 code3 vdd vaon 0 core_load

* START-UP CHARGE
* 0.85 fC pushed into tp and pulled from tn at 50 ps gives about 1 mV differential.
Ikick tn tp pwl(0 0 50p 0 60p 42.5u 80p 42.5u 90p 0)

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
