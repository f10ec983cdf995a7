dibtank lowest setting, code 15 at 1.3 V tuning
.option num_threads=1 klu
.param code=15 vtune_v=1.3
.include benches/span.spice
.end
