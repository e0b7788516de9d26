include = "signoff/fll.toml"

[[corner]]
name = "slow_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_hot_low_wcs"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
