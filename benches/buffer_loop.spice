buffer self-bias loop, return ratio at the feedback resistor
.option num_threads=1

* SUPPLY
* vdd_presc is taken stiff. Behind a header resistance the divider, balanced at the
* operating point, couples the clock back into the supply and adds a loop that is absent
* while it divides.
Vdd vdd_presc 0 {vdd}

* TANK NODES
Ltp tp tpr 1n
Rtp tpr 0 2.45
Ctp tp 0 1.59p
Ltn tn tnr 1n
Rtn tnr 0 2.45
Ctn tn 0 1.59p

* BUFFER WITH THE LOOP BROKEN
* The source sits between the inverter output and the resistor, where the inverter drives
* far lower impedance than the resistor and gate present, so -v(mid)/v(ret) is the return ratio.
Xbufp tp bp ret mid vdd_presc 0 buffer_open
Vinj ret mid dc 0 ac 1
Xbufn tn bn vdd_presc 0 buffer

* DIVIDER CLOCK LOAD
Xdiv bp bn d2p d2n vdd_presc 0 cml_div2

.ac dec 50 1meg 100g
.control
set units=degrees
run
let loop = -v(mid)/v(ret)
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac loop_dc_db find loop_db at=1meg
meas ac f_cross when loop_db=0 fall=1
meas ac ph_cross find loop_ph at=f_cross
let pm = 180 + ph_cross
echo "pm_deg = $&pm"
write buffer_loop.raw loop_db loop_ph
.endc
.end
