include = "signoff/limits.toml"

[[corner]]
name = "ff_hot_lowv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
