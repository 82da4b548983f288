[[crossing]]
name = "ss_again"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.1, cscale = 1.1 }
why = "the locked corner ss_hot under another name"
