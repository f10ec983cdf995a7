* Body of presc_low and presc_high: the prescaler alone, driven through the tank's impedance.

* SUPPLIES
Vdd vdd 0 {vdd}
Vaon vaon 0 {vaon}

* ENABLE THROUGH A KIT BUFFER ON VAON
Ven en_in 0 pwl(0 0 1n 0 1.05n {vaon})
Xen en_in 0 0 vaon vaon en sky130_fd_sc_hd__buf_2

* HEADER AND ITS DRIVER
Xdrv en hdr_gate vdd 0 en_driver
Xphdr hdr_gate vdd vdd_presc presc_header
XMcore vdd hdr_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=640 l=0.15 nf=80 ad=92.8 as=92.8 pd=663 ps=663  $ gate of the core header

* TANK STAND-IN
* At resonance the tank is about 350 ohm differential, so each side is a sine through 175 ohm
* with the pair's gates and drains and the top-metal run at the node. The open-circuit amplitude
* is raised for that pole, so that the nodes carry about the swing row's 0.8 V peak differential.
.param r_side=175 c_pair=150f  $ pair gates and drains, about 150 fF a side
.param c_node={c_pair+20f}
.param amplitude={0.4*sqrt(1+(2*3.14159265*f_in*r_side*c_node)**2)}
Vtp tp_open 0 sin(0 {amplitude} {f_in} 0 0 0)
Vtn tn_open 0 sin(0 {amplitude} {f_in} 0 0 180)
Rtp tp_open tp {r_side}
Rtn tn_open tn {r_side}
Ctp tp 0 {c_pair}
Ctn tn 0 {c_pair}
Cwp tp 0 20f
Cwn tn 0 20f

* PRESCALER AS IN THE MACRO
Xbufp tp bp vdd_presc 0 buffer
Xbufn tn bn vdd_presc 0 buffer
Xdiv bp bn d2p d2n vdd_presc 0 cml_div2
Xconv d2p d2n d2 vdd_presc 0 cml2cmos
Xdiv4 d2 d4 vdd_presc 0 tspc_div2
Xdiv8 d4 d8 vdd_presc 0 tspc_div2
Xdiv16 d8 d16 vdd_presc 0 tspc_div2
Xiso en d16 fdiv vaon 0 isolation
Xload fdiv 0 0 0 vaon vaon fdiv_q sky130_fd_sc_hd__dfxtp_1

.control
run
write presc.raw v(tp) v(tn) v(fdiv) v(d2p) v(d2n)
.endc
