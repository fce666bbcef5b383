# two crossings in table order, unequal in every key that the header writes
[[corner]]
name = "cold_ss_wcs"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddq = 1.14}

[[corner]]
name = "hot_ff_bcs"
process = "ff"
vdd = 1.26
temp = 125
res = "bcs"
cap = "typ"
params = {vddq = 1.2}
