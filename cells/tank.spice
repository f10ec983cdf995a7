.subckt tank tp tn vss
* Lumped centre-tapped inductor, 1 nH and 2.45 ohm a side for Q = 10 at 3.9 GHz
LP tp mp 1n
RP mp vss 2.45
LN tn mn 1n
RN mn vss 2.45
.ends tank
