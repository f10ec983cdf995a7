.subckt isolation en presc_out fdiv vaon vss

* EN FANOUT
* The chain gates hang on their own copy of en, so the fall of en reaches SLEEP through one nand2 only.
Xgate en vss vss vaon vaon en_chain sky130_fd_sc_hd__buf_2
Cchain en_chain vss 20f  $ wire load, chain gate inputs

* RELEASE DELAY
* Every stage is an and2 with en_chain, so en low clears the whole chain within one gate delay
* and every rise of en restarts the full delay, whatever the length of the sleep before it.
* Each and2 output carries a MIM load, about 1.3 ns a stage at the fast corner, so twelve
* stages outlast the prescaler's start and keep the device count low.
Xdelay1 en_chain vss vss vaon vaon delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xstage1 en_chain delay1 vss vss vaon vaon stage1 sky130_fd_sc_hd__and2_0
XCstage1 stage1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 140 fF, sets the stage delay
Xdelay2 stage1 vss vss vaon vaon delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xstage2 en_chain delay2 vss vss vaon vaon stage2 sky130_fd_sc_hd__and2_0
XCstage2 stage2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay3 stage2 vss vss vaon vaon delay3 sky130_fd_sc_hd__dlygate4sd3_1
Xstage3 en_chain delay3 vss vss vaon vaon stage3 sky130_fd_sc_hd__and2_0
XCstage3 stage3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay4 stage3 vss vss vaon vaon delay4 sky130_fd_sc_hd__dlygate4sd3_1
Xstage4 en_chain delay4 vss vss vaon vaon stage4 sky130_fd_sc_hd__and2_0
XCstage4 stage4 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay5 stage4 vss vss vaon vaon delay5 sky130_fd_sc_hd__dlygate4sd3_1
Xstage5 en_chain delay5 vss vss vaon vaon stage5 sky130_fd_sc_hd__and2_0
XCstage5 stage5 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay6 stage5 vss vss vaon vaon delay6 sky130_fd_sc_hd__dlygate4sd3_1
Xstage6 en_chain delay6 vss vss vaon vaon stage6 sky130_fd_sc_hd__and2_0
XCstage6 stage6 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay7 stage6 vss vss vaon vaon delay7 sky130_fd_sc_hd__dlygate4sd3_1
Xstage7 en_chain delay7 vss vss vaon vaon stage7 sky130_fd_sc_hd__and2_0
XCstage7 stage7 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay8 stage7 vss vss vaon vaon delay8 sky130_fd_sc_hd__dlygate4sd3_1
Xstage8 en_chain delay8 vss vss vaon vaon stage8 sky130_fd_sc_hd__and2_0
XCstage8 stage8 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay9 stage8 vss vss vaon vaon delay9 sky130_fd_sc_hd__dlygate4sd3_1
Xstage9 en_chain delay9 vss vss vaon vaon stage9 sky130_fd_sc_hd__and2_0
XCstage9 stage9 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay10 stage9 vss vss vaon vaon delay10 sky130_fd_sc_hd__dlygate4sd3_1
Xstage10 en_chain delay10 vss vss vaon vaon stage10 sky130_fd_sc_hd__and2_0
XCstage10 stage10 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay11 stage10 vss vss vaon vaon delay11 sky130_fd_sc_hd__dlygate4sd3_1
Xstage11 en_chain delay11 vss vss vaon vaon stage11 sky130_fd_sc_hd__and2_0
XCstage11 stage11 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xdelay12 stage11 vss vss vaon vaon delay12 sky130_fd_sc_hd__dlygate4sd3_1
Xstage12 en_chain delay12 vss vss vaon vaon stage12 sky130_fd_sc_hd__and2_0
XCstage12 stage12 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SLEEP AND OUTPUT GATE
Xsleep en stage12 vss vss vaon vaon sleep sky130_fd_sc_hd__nand2_1  $ sleep rises one gate after en falls
Xout presc_out sleep vss vss vaon vaon fdiv sky130_fd_sc_hd__lpflow_inputiso0p_1
Csleep sleep vss 3f  $ wire load
.ends
