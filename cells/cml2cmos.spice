.subckt cml2cmos inp inn out vdd_presc vss

* DIFFERENCE AMPLIFIER
XMP1 pd pd vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; wide so that amp idles near the inverter trip, since at ss, -40 C and low R a 4 um mirror left it at 0.4 V and d2 stuck low at 4.9 GHz
XMP2 amp pd vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 pd inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; steers on the 0.5 V divider swing
XMN2 amp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 tail vss vss sky130_fd_pr__res_high_po_1p41 l=3  ; about 1 kohm

* OUTPUT INVERTERS
XMP3 mid amp vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; light load on amp
XMN3 mid amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 out mid vdd_presc vdd_presc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the first TSPC clock
XMN4 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Camp amp vss 2f
Cout out vss 4f
.ends cml2cmos
