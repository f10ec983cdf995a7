.subckt tank tp tn vss coil_scale=1
* Lumped centre-tapped inductor, 1 nH and 2.45 ohm a side for Q = 10 at 3.9 GHz.
* coil_scale multiplies the coil's series resistance. The margin rows take 1.25, since a metal
* coil's resistance rises about 23 % from 27 to 85 C.
* RRP and RRN are the route from the macro's tank pins to the coil, at the datasheet's allowance of
* 0.1 ohm a side (about 50 um of 10 um wide met4 and met5 together at 85 C), on top of the coil's
* own resistance in every testbench.
RRP tp ep 0.1
LP ep mp 1n
RP mp vss {2.45*coil_scale}
RRN tn en 0.1
LN en mn 1n
RN mn vss {2.45*coil_scale}
.ends tank
