.include cells/dibtank.spice
.include benches/stimulus.spice

* MACRO AND ITS LOAD
Xdut vdd vaon 0 vtune en code0 code1 code2 code3 fdiv tp tn dibtank
Xload fdiv 0 0 0 vbench vbench fdiv_q sky130_fd_sc_hd__dfxtp_1
