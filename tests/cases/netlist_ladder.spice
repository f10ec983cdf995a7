* tank ladder with known branch resistances
.subckt ladder tp tn vtune code vss

* VARACTORS
X1 vtune__p1 tp__g1 vtune__p1 vtune__b sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
X2 vtune__p2 tp__g2 vtune__p2 vtune__b
+ sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
X3 vtune__n1 tn__g1 vtune__n1 vtune__b sky130_fd_pr__pfet_01v8 w=2.5 l=0.5

* PAIR, CS ON THE SOURCE OF ONE FINGER AND ON THE DRAIN OF THE OTHER
X4 tn__d1 tp__h1 cs__s1 cs__w sky130_fd_pr__pfet_01v8 w=3.75 l=0.15
X5 cs__s2 tp__h2 tn__d2 cs__w sky130_fd_pr__pfet_01v8 w=3.75 l=0.15
X6 tp__d1 tn__h1 cs__s3 cs__w sky130_fd_pr__pfet_01v8 w=3.75 l=0.15

* BANK, SWITCH AND A SHORTED DUMMY
X7 tp__m1 net_1__x sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
X8 tn__m1 net_1__y sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
X9 net_1__x code net_1__y vss__1 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X10 tp__m2 tp__m3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
X11 vss__1 tp__island vss__1 vss__1 sky130_fd_pr__pfet_01v8 w=1 l=0.15

* TP, 3 OHM AND 6 OHM TO THE VARACTOR GATES
R1 tp tp__a 1
R2 tp__a tp__g1 2
R3 tp tp__g2 6
R4 tp tp__h1 10
R5 tp tp__h2 10
R6 tp tp__m1 0.5
R7 tp tp__m2 0.25
R8 tp__m2 tp__m3 0.1

* TN
R9 tn tn__g1 4
R10 tn tn__h1 8
R11 tn tn__m1 1.0

* VTUNE, 2.5 OHM AND 10 OHM ACROSS
R12 vtune vtune__p1 1
R13 vtune vtune__p2 1
R14 vtune vtune__n1 2
R15 vtune__p1 vtune__n1 10
R16 vtune vtune__b 3

* SHORTED NETS
R17 cs__s1 cs__w 5
R18 cs__s2 cs__w 5
R19 cs__s3 cs__w 5
R20 net_1__x net_1__x2 1.5k
R21 vss vss__1 0.2

C1 tp__a vss 1f
C2 cs__s1 cs__s2 0.5f
C3 vtune__p1 tn__g1 2e-15
C4 net_1__x2 vss 1f
.ends ladder
