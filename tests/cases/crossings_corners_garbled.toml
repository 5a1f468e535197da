[[corner]]
name = "no_temp"
process = "tt"
vdd = 1.2
