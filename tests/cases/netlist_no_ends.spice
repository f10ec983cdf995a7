* the .ends line is missing
.subckt cut tp vss
R1 tp tp__a 1
C1 tp__a vss 1f
