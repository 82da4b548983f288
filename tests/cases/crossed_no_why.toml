[[crossing]]
name = "ff_hot_lv"
process = "ff"
vdd = 0.665
temp = 125
params = { rscale = 0.9, cscale = 0.9 }
