# a crossed table that reuses the locked name "slow": must be refused
[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
params = {vddq = 1.14}
