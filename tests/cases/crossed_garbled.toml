# a crossed table with an unknown resistor spread and a supply written as text
[[corner]]
name = "bad_res"
process = "ss"
vdd = "1.14"
temp = -40
res = "worst"
params = {vddq = 1.14}
