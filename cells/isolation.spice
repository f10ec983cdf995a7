.subckt isolation en presc_out fdiv vaon vss

* EN FANOUT
Xgate en vss vss vaon vaon en_buf sky130_fd_sc_hd__buf_2
Xinvert en vss vss vaon vaon en_b sky130_fd_sc_hd__inv_1
Cen en_buf vss 5f  $ wire load, timer and flop resets

* START TIMER
* The prescaler's first nanoseconds after a wake are not whole periods. At the fast corner the
* TSPC stages run on a half-driven clock and d16 toggles near 1 GHz until the buffers reach the
* rails, so the flops below must not count before this timer trips. The RC trips 8.0 to 12.5 ns
* after en from the fast to the slow corner, a far smaller spread than a chain of gates. The nfet
* empties the MIM at once when en falls, so every wake restarts the full delay.
XRtimer en_buf timer vss sky130_fd_pr__res_high_po_0p35 l=42  $ about 40 kohm
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ about 310 fF
XMclear timer en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the MIM within 2 ns at the slow corner
Xtrip timer vss vss vaon vaon armed sky130_fd_sc_hd__buf_1
Ctimer timer vss 2f  $ wire load

* EDGE COUNT
* Two flops clocked by the falling edges of the prescaler output release the gate at its second
* fall after the timer, while it is low, so the first fdiv pulse is a whole one.
Xcount1 presc_out armed en_buf vss vss vaon vaon count1 sky130_fd_sc_hd__dfrtn_1
Xcount2 presc_out count1 en_buf vss vss vaon vaon count2 sky130_fd_sc_hd__dfrtn_1
Cpresc presc_out vss 3f  $ wire load, run to both flop clocks

* PRESCALER OUTPUT HELD IN SLEEP
* The prescaler's supply decays once the header opens, and its output would float near mid-rail
* into the flops' clocks and the output gate, which draw vaon current through both halves.
XMhold presc_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ least width, only holds a node whose driver is off

* SLEEP AND OUTPUT GATE
Xsleep en count2 vss vss vaon vaon sleep sky130_fd_sc_hd__nand2_1  $ sleep rises one gate after en falls
Xout presc_out sleep vss vss vaon vaon fdiv sky130_fd_sc_hd__lpflow_inputiso0p_1
Csleep sleep vss 3f  $ wire load
.ends
