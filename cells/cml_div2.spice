.subckt cml_div2 clkp clkn outp outn vdd_presc vss

* MASTER, TRANSPARENT WITH CLKP HIGH
* XRM1 is made 6% longer than XRM2 on purpose. A fully symmetric divider has a balanced
* state that a simulation never leaves, and the offset pushes it out at power-up.
XRM1 vdd_presc mp vss sky130_fd_pr__res_high_po_1p41 l=3.9  ; about 1.18 kohm
XRM2 vdd_presc mn vss sky130_fd_pr__res_high_po_1p41 l=3.6  ; about 1.1 kohm, 0.5 V swing at 0.5 mA
XM1 mn outn sm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pair, input pair and clock switch of one size
XM2 mp outp sm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 mn mp sm2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 mp mn sm2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 sm1 clkp tm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 sm2 clkn tm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM3 tm vss vss sky130_fd_pr__res_high_po_2p85 l=3.1  ; about 480 ohm tail, 0.55 mA typical

* SLAVE, TRANSPARENT WITH CLKN HIGH
XRS1 vdd_presc outp vss sky130_fd_pr__res_high_po_1p41 l=3.6
XRS2 vdd_presc outn vss sky130_fd_pr__res_high_po_1p41 l=3.6
XM7 outn mp ss1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 outp mn ss1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 outn outp ss2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 outp outn ss2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 ss1 clkn ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 ss2 clkp ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS3 ts vss vss sky130_fd_pr__res_high_po_2p85 l=3.1

* WIRE LOADS
Cmp mp vss 3f
Cmn mn vss 3f
Coutp outp vss 4f  ; slave outputs also run to the converter
Coutn outn vss 4f
.ends cml_div2
