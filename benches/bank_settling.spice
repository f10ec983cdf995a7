dibtank bank settling after each trial's code change, codes 8, 4, 2, 1 and 0 at 0.9 V tuning
.option num_threads=1 klu
.param code=8 vtune_v=0.9
.param t_kick=1u t_rekick=2u
.include benches/macro.spice
.param code_at_start=1
Ven en_in 0 {vaon}

.include benches/kick50.spice

.csparam high={vaon}
.tran 5p 107n
.control
* CODE STEPS
* The search that rejects every trial steps the code 8, 4, 2, 1 and ends on 0, so each bit turns off
* once, beside the next one turning on, at the lowest code it can run at, where the tank swings most.
* The swing is full by 6 ns. Each trial then lasts until the slow corner's frequency has stayed
* within 0.1 MHz of its final value for 5 ns; bit 3's drains recharge slowest. The stop time of
* .tran is the last step plus its trial.
let edge = 50p
let t1 = 12n
let t1e = t1 + edge
let t2 = t1 + 40n
let t2e = t2 + edge
let t3 = t2 + 25n
let t3e = t3 + edge
let t4 = t3 + 15n
let t4e = t4 + edge
alter @vc3[pwl] = [ 0 $&high $&t1 $&high $&t1e 0 ]
alter @vc2[pwl] = [ 0 0 $&t1 0 $&t1e $&high $&t2 $&high $&t2e 0 ]
alter @vc1[pwl] = [ 0 0 $&t2 0 $&t2e $&high $&t3 $&high $&t3e 0 ]
alter @vc0[pwl] = [ 0 0 $&t3 0 $&t3e $&high $&t4 $&high $&t4e 0 ]

* BANK DRAINS
* Both plates of every unit, at the switch's drain and source nodes of the lumped extraction. Magic
* names every plate but bit 0's by the x of its corner in um (net_49_595_n2 is the tp plate of the
* unit at 50.7 um, net_50_055_n2 its tn plate), so these lists must follow the bank whenever it
* moves. A name that has gone leaves its raw file unwritten.
set bit3 = ( v(xdut.xcore.net_97_595_n2__nfet_01v8_d1) v(xdut.xcore.net_97_595_n2__nfet_01v8_s2) v(xdut.xcore.net_98_055_n2__nfet_01v8_d1) v(xdut.xcore.net_98_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_105_595_n2__nfet_01v8_d1) v(xdut.xcore.net_105_595_n2__nfet_01v8_s2) v(xdut.xcore.net_106_055_n2__nfet_01v8_d1) v(xdut.xcore.net_106_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_113_595_n2__nfet_01v8_d1) v(xdut.xcore.net_113_595_n2__nfet_01v8_s2) v(xdut.xcore.net_114_055_n2__nfet_01v8_d1) v(xdut.xcore.net_114_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_121_595_n2__nfet_01v8_d1) v(xdut.xcore.net_121_595_n2__nfet_01v8_s2) v(xdut.xcore.net_122_055_n2__nfet_01v8_d1) v(xdut.xcore.net_122_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_129_595_n2__nfet_01v8_d1) v(xdut.xcore.net_129_595_n2__nfet_01v8_s2) v(xdut.xcore.net_130_055_n2__nfet_01v8_d1) v(xdut.xcore.net_130_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_137_595_n2__nfet_01v8_d1) v(xdut.xcore.net_137_595_n2__nfet_01v8_s2) v(xdut.xcore.net_138_055_n2__nfet_01v8_d1) v(xdut.xcore.net_138_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_145_595_n2__nfet_01v8_d1) v(xdut.xcore.net_145_595_n2__nfet_01v8_s2) v(xdut.xcore.net_146_055_n2__nfet_01v8_d1) v(xdut.xcore.net_146_055_n2__nfet_01v8_s2) )
set bit3 = ( $bit3 v(xdut.xcore.net_153_595_n2__nfet_01v8_d1) v(xdut.xcore.net_153_595_n2__nfet_01v8_s2) v(xdut.xcore.net_154_055_n2__nfet_01v8_d1) v(xdut.xcore.net_154_055_n2__nfet_01v8_s2) )
set bit2 = ( v(xdut.xcore.net_65_595_n2__nfet_01v8_d1) v(xdut.xcore.net_65_595_n2__nfet_01v8_s2) v(xdut.xcore.net_66_055_n2__nfet_01v8_d1) v(xdut.xcore.net_66_055_n2__nfet_01v8_s2) )
set bit2 = ( $bit2 v(xdut.xcore.net_73_595_n2__nfet_01v8_d1) v(xdut.xcore.net_73_595_n2__nfet_01v8_s2) v(xdut.xcore.net_74_055_n2__nfet_01v8_d1) v(xdut.xcore.net_74_055_n2__nfet_01v8_s2) )
set bit2 = ( $bit2 v(xdut.xcore.net_81_595_n2__nfet_01v8_d1) v(xdut.xcore.net_81_595_n2__nfet_01v8_s2) v(xdut.xcore.net_82_055_n2__nfet_01v8_d1) v(xdut.xcore.net_82_055_n2__nfet_01v8_s2) )
set bit2 = ( $bit2 v(xdut.xcore.net_89_595_n2__nfet_01v8_d1) v(xdut.xcore.net_89_595_n2__nfet_01v8_s2) v(xdut.xcore.net_90_055_n2__nfet_01v8_d1) v(xdut.xcore.net_90_055_n2__nfet_01v8_s2) )
set bit1 = ( v(xdut.xcore.net_49_595_n2__nfet_01v8_d1) v(xdut.xcore.net_49_595_n2__nfet_01v8_s2) v(xdut.xcore.net_50_055_n2__nfet_01v8_d1) v(xdut.xcore.net_50_055_n2__nfet_01v8_s2) )
set bit1 = ( $bit1 v(xdut.xcore.net_57_595_n2__nfet_01v8_d1) v(xdut.xcore.net_57_595_n2__nfet_01v8_s2) v(xdut.xcore.net_58_055_n2__nfet_01v8_d1) v(xdut.xcore.net_58_055_n2__nfet_01v8_s2) )
set bit0 = ( v(xdut.xcore.dp0_0__nfet_01v8_d1) v(xdut.xcore.dp0_0__nfet_01v8_s2) v(xdut.xcore.dn0_0__nfet_01v8_d1) v(xdut.xcore.dn0_0__nfet_01v8_s2) )
set tank = ( v(tp) v(tn) v(c0_in) v(c1_in) v(c2_in) v(c3_in) v(xdut.xcore.bias0) v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.bias3) )

save $tank $bit3 $bit2 $bit1 $bit0
run
write bank_settling.raw $tank
write bank_bit3.raw $bit3
write bank_bit2.raw $bit2
write bank_bit1.raw $bit1
write bank_bit0.raw $bit0
.endc
.end
