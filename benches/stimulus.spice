.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vaon vaon 0 {vaon}

* CONTROLS THROUGH KIT BUFFERS
* The testbench's own kit cells run from a source of their own at vaon's level, so that the
* current from vaon is the macro's alone.
Vbench vbench 0 {vaon}
Xen en_in 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
* The code steps in at 0.1 ns, which also starts a tank that runs from the operating point. A deck
* that wants the code from the operating point on sets code_at_start=1 after this file, since the
* last .param of a name wins.
.param code_at_start=0
Vc0 c0_in 0 pwl(0 {b0*vaon*code_at_start} 0.1n {b0*vaon*code_at_start} 0.15n {b0*vaon})
Vc1 c1_in 0 pwl(0 {b1*vaon*code_at_start} 0.1n {b1*vaon*code_at_start} 0.15n {b1*vaon})
Vc2 c2_in 0 pwl(0 {b2*vaon*code_at_start} 0.1n {b2*vaon*code_at_start} 0.15n {b2*vaon})
Vc3 c3_in 0 pwl(0 {b3*vaon*code_at_start} 0.1n {b3*vaon*code_at_start} 0.15n {b3*vaon})
Xc0 c0_in 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
Xc1 c1_in 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
Xc2 c2_in 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
Xc3 c3_in 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2

* LOOP FILTER IMPEDANCE
Vtune vtune_in 0 {vtune_v}
Rloop vtune_in vtune 1k
Cloop vtune 0 2p

* COIL'S RESISTANCE
* The tank cell's coil_scale multiplies the coil's series resistance; the margin rows give 1.25.
.param coil_scale=1

* START-UP CHARGE
* 0.85 fC pushed into tp and pulled from tn at each enable edge gives about 1 mV differential
* on 1.7 pF a side: 42.5 uA for 10 ps between two 10 ps ramps. Each deck sets t_kick and t_rekick,
* the times of the two pulses, and kick_scale scales the charge.
.param kick_scale=1
Ikick tn tp pwl(0 0 {t_kick} 0 {t_kick+10e-12} {42.5e-6*kick_scale} {t_kick+20e-12} {42.5e-6*kick_scale} {t_kick+30e-12} 0
+ {t_rekick} 0 {t_rekick+10e-12} {42.5e-6*kick_scale} {t_rekick+20e-12} {42.5e-6*kick_scale} {t_rekick+30e-12} 0)
