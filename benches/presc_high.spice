dibtank prescaler alone at 4.9 GHz, its fastest input
.option num_threads=1 klu
.param f_in=4.9e9
.include benches/presc.spice
.tran 5p 80n
.end
