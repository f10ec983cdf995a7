dibtank highest setting, code 0 at 0.5 V tuning
.option num_threads=1 klu
.param code=0 vtune_v=0.5
.include benches/span.spice
.end
