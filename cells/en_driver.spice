.subckt en_driver en hdr_gate vdd vss

* INPUT STAGE
XMP1 mid1 en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 8 fF on the en buffer
XMN1 mid1 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SECOND STAGE
* This pfet is off in sleep, so it is hvt to keep its leakage off the gated supply.
XMP2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ taper of 6
XMN2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HEADER GATE DRIVER
* Keep fingers at 7 um or wider. The ff models give 4 to 6 um fingers about twice the on-resistance.
XMP3 hdr_gate mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127  $ 0.13 ns edge into both headers, slow corner
XMN3 hdr_gate mid2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5  $ 0.11 ns edge into both headers, slow corner
Cwire hdr_gate vss 50f  $ wire load to both headers
.ends
