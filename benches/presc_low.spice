dibtank prescaler alone at 3.0 GHz, the lowest input that the extracted band may need
.option num_threads=1 klu
.param f_in=3.0e9
.include benches/presc.spice
.tran 5p 115n
.end
