include = "signoff/sigil_watch.limits.toml"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 240
unit = "uW"
corners = ["typical"]
about = "supply and reference current times 1.2 V"

[[spec]]
name = "model_lag"
figure = "model.lag_ns"
max = 50
unit = "ns"
about = "envelope lag that the model bench fits"
