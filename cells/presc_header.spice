.subckt presc_header hdr_gate vdd vdd_presc
XMH vdd_presc hdr_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=560 l=0.15 nf=56 ad=81.2 as=84.1 pd=16.2 ps=36.8  $ 45 mV at 5.5 mA, slow corner, both temperature ends
Cgate hdr_gate vdd 20f  $ wire load
Csupply vdd_presc vdd 50f  $ wire load
.ends
