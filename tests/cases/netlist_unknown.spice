* an inductor, which the reader does not take
.subckt unknown tp vss
R1 tp tp__a 1
L1 tp__a vss 1n
.ends unknown
