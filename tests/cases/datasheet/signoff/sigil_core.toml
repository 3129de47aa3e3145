kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["core"]
layout = "build/gds/{cell}.gds"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "pm_dm"
figure = "loops.pm_dm_deg"
min = 50
unit = "deg"
about = "phase margin of the differential loop"
