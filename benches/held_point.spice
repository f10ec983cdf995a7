dibtank held-code point, one code and tuning voltage from the operating point
.option num_threads=1 klu
.param code=8 vtune_v=0.9
.include benches/model_point.spice
.end
