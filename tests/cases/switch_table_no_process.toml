kind = "analog"
kit = "ihp-sg13g2"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_hot"
vdd = 3.3
temp = 125
res = "bcs"
cap = "bcs"
params = {vddl = 1.08}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
res = "bcs"
cap = "bcs"
params = {vddl = 1.32}
