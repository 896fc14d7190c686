# The gallery's drive bench at the crossings that the supply and temperature ranges allow, run once outside CI
include = "signoff/primitives.toml"
name = "primitives_crossings"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_low_passives"
process = "ss"
vdd = 1.8
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_high_passives"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
