* CORE, TANK AND ITS LOAD
* The buffers keep their own header and divider load, as in the macro, so the tank sees the same input load.
.include cells/tank.spice
.include cells/en_driver.spice
.include cells/presc_header.spice
.include cells/buffer.spice
.include cells/cml_div2.spice

.subckt core_load tp tn vtune en code0 code1 code2 code3 vdd vaon vss
Xcore tp tn vtune hdr_gate code0 code1 code2 code3 vdd vaon vss vco_core
Xtank tp tn vss tank coil_scale={coil_scale}
Cwp tp vss 20f  ; top-metal runs to the inductor and the buffers
Cwn tn vss 20f
Xdrv en hdr_gate vdd vss en_driver
Xphdr hdr_gate vdd vdd_presc presc_header
Xbufp tp bp vdd_presc vss buffer
Xbufn tn bn vdd_presc vss buffer
Xdiv bp bn d2p d2n vdd_presc vss cml_div2
.ends core_load

.include benches/stimulus.spice
Xdut tp tn vtune en code0 code1 code2 code3 vdd vaon 0 core_load
