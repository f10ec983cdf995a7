.subckt buffer in out vdd_presc vss
Xopen in out mid mid vdd_presc vss buffer_open
.ends buffer

* The feedback resistor returns through its own port so that the loop bench breaks it
* with these same devices.
.subckt buffer_open in out fb mid vdd_presc vss

* COUPLING AND BIAS
XC1 in gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6  ; about 75 fF, six times the inverter input, so the tank sees about 11 fF
XR1 gate fb vss sky130_fd_pr__res_high_po_0p35 l=20  ; about 21 kohm, loop crosses unity at 0.5 to 0.9 GHz

* SELF-BIASED INVERTER
* The nfets are lvt because at ss and -40 C the bias point near 0.66 V leaves the 01v8 nfet
* at threshold, and the stage then has no gain left at 4.9 GHz. pfet_01v8_lvt needs l=0.35,
* so the pfets stay 01v8.
XMP1 mid gate vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 2:1 for a trip point near mid-rail
XMN1 mid gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; sized for 4.9 GHz at the slow corner with 0.35 V drive

* DRIVER
XMP2 out mid vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; rail-to-rail into one divider clock input
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
Cgate gate vss 2f
Cout out vss 8f  ; run to the divider clock inputs
.ends buffer_open
