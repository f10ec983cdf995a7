dibtank vtune load, charge and DC current of the tuning pin at code 8, running and asleep
.option num_threads=1 klu
* The pin's charge is its current summed over thousands of steps. At the default reltol its error
* grows into about 0.1 pF of false capacitance within 50 ns, against under 0.3 % at 1e-4.
.option reltol=1e-4
.param code=8 vtune_v=0.9 awake=1 step=10m
.param t_kick=1u t_rekick=2u
.include cells/dibtank.spice
.include benches/stimulus.spice
.param code_at_start=1
Ven en_in 0 {vaon*awake}

* MACRO AND ITS LOAD
* The step stands in series with the pin, behind the loop filter, so that its current is the pin's
* own and excludes the filter's capacitor.
Vstep vtune_pin vtune pwl(0 0 6n 0 6.1n {step})
Xdut vdd vaon 0 vtune_pin en code0 code1 code2 code3 fdiv tp tn dibtank
Xload fdiv 0 0 0 vbench vbench fdiv_q sky130_fd_sc_hd__dfxtp_1

.include benches/kick50.spice

* RUNS
* Each setting runs twice, with the 10 mV step and without it. The varactors' mean charge still
* drifts by a few fC over tens of ns after the start, and only the difference of the two runs is
* free of that drift.
.tran 5p 32n
.control
save v(tp) v(tn) v(vtune_pin) i(vstep)
foreach state 1 0
  foreach tuning 0.5 0.9 1.3
    foreach size 10m 0
      alterparam awake = $state
      alterparam vtune_v = $tuning
      alterparam step = $size
      reset
      tran 5p 32n
      write vtune_load_{$state}_{$tuning}_{$size}.raw v(tp) v(tn) v(vtune_pin) i(vstep)
    end
  end
end
.endc
.end
