.subckt dibtank vdd vaon vss vtune en code0 code1 code2 code3 fdiv tp tn

* CORE AND TANK
Xcore tp tn vtune hdr_gate code0 code1 code2 code3 vdd vaon vss vco_core
Xtank tp tn vss tank coil_scale={coil_scale}

* WIRING OUTSIDE THE CORE
* The drawn core's extraction carries its own wiring. These are the top-metal runs from its edge
* to the inductor and the two buffer inputs.
Cwp tp vss 20f
Cwn tn vss 20f

* HEADERS
Xdrv en hdr_gate vdd vss en_driver
Xphdr hdr_gate vdd vdd_presc presc_header

* PRESCALER
Xbufp tp bp vdd_presc vss buffer
Xbufn tn bn vdd_presc vss buffer
Xdiv bp bn d2p d2n vdd_presc vss cml_div2
Xconv d2p d2n d2 vdd_presc vss cml2cmos
Xdiv4 d2 d4 vdd_presc vss tspc_div2
Xdiv8 d4 d8 vdd_presc vss tspc_div2
Xdiv16 d8 d16 vdd_presc vss tspc_div2

* ISOLATION ON VAON
Xiso en d16 fdiv vaon vss isolation

.ends dibtank
