[[corner]]
name = "cold_wcs"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "warm_plain"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot_mixed"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "wcs"
