[[crossing]]
name = "ss_cold_hv"
process = "ss"
vdd = 0.80
temp = -40
params = { rscale = 1.1, cscale = 1.1 }
why = "a supply above the specification's range"
