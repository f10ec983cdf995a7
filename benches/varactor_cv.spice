dibtank varactor small-signal C-V, gate at the tank's 0 V DC level
.option num_threads=1
Vdd vdd 0 {vdd}

* ONE VARACTOR FINGER GROUP, AS IN THE CORE
Vgate gate 0 dc 0 ac 1
Vwell well 0 dc 0.5
XMV well gate well well sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=8 ad=2.900 as=2.900 pd=22.320 ps=22.320

.control
foreach millivolts 500 700 900 1100 1300
  let bias = $millivolts / 1000
  alter Vwell dc = $&bias
  ac lin 1 4e9 4e9
  let c_ff = -imag(i(Vgate)) / (2 * 3.14159265 * 4e9) * 1e15
  echo "c_ff_$millivolts = $&c_ff"
end
.endc
.end
