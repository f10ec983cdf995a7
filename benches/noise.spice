dibtank phase noise estimate at 1 MHz from .noise and the loaded tank Q, code 8 at 0.9 V tuning
.option num_threads=1
.param code=8 vtune_v=0.9
.csparam vaon_nominal={vaon}
.param t_kick=0.05n t_rekick=1u
.include benches/macro.spice
* The small-signal analyses linearise at the operating point, so the code is there from the start.
.param code_at_start=1
Ven en_in 0 dc {vaon}
Iprobe tn tp dc 0 ac 1

.tran 5p 30n
.control
run
write noise_tran.raw v(tp) v(tn)

* The tank is judged asleep, where only passive losses remain.
alter Ven dc = 0
ac lin 701 2.5e9 6e9
write noise_tank.raw v(tp) v(tn)

* Noise and gain of the running core, linearised at its balanced point.
alter Ven dc = $&vaon_nominal
ac lin 91 3.0e9 4.8e9
write noise_gain.raw v(tp) v(tn)
noise v(tp,tn) Iprobe lin 91 3.0e9 4.8e9
setplot previous
write noise_out.raw onoise_spectrum
.endc
.end
