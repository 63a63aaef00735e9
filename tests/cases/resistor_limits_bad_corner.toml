[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.97
temp = 85
res = "slow"
