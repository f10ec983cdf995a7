* a resistor with a value that is not a number
.subckt garbled tp vss
R1 tp tp__a 1
R2 tp__a tp__b 1.2x3
C1 tp__a vss 1f
.ends garbled
