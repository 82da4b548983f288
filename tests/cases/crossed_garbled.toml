[[crossing]]
name = "ff_hot_lv
process = "ff"
