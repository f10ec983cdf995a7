rc step with a buffered tap for the raw-file reader
.option num_threads=1

vdd vdd 0 pwl(0 0 1n 0 1.001n 1) ac 1
r1 vdd a 1k
c1 a 0 1p
xdut a half

.subckt half in
etap tp 0 in 0 0.5
.ends

.control
tran 1p 10n 0 2p

* APPEND THE AC PLOT BEHIND THE TRANSIENT
write rc_step.raw v(a) v(xdut.tp) i(vdd)
ac dec 10 1e6 1e10
set appendwrite
write rc_step.raw v(a) v(xdut.tp)

unset appendwrite
set filetype=ascii
setplot tran1
write rc_step_ascii.raw v(a) v(xdut.tp) i(vdd)
set appendwrite
setplot ac1
write rc_step_ascii.raw v(a) v(xdut.tp)
.endc

.end
