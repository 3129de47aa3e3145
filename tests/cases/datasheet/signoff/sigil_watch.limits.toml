kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
res = "bcs"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
res = "wcs"
vdd = 1.32
temp = 125

[[spec]]
name = "conformance"
figure = "detect.conform_db"
max = 2
unit = "dB"
about = "worst input-referred error against the law"

[[spec]]
name = "conformance_stretch"
figure = "detect.conform_m15_db"
max = 1
unit = "dB"
stretch = true
about = "as conformance, from -15 to +5 dBm"

[[spec]]
name = "s11"
figure = "s11.worst_db"
max = -8
unit = "dB"
about = "worst S11 at the pad, 72 to 82 GHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -4
max = 4
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["typical"]
about = "zero-RF output offset referred to the emitters"

[[spec]]
name = "model"
figure = "model.err_db"
max = 1
unit = "dB"
about = "input-referred difference between the model and the transistors at -10 dBm, 77 GHz"
