kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 300
unit = "ns"
about = "step settled within 1 mV"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "idle"
figure = "idle.current_ua"
max = 160
unit = "uA"
corners = ["tt"]
about = "supply current"

[[spec]]
name = "spread"
figure = "step.offset_mv"
max = 2.5
unit = "mV"
statistic = "sigma"
samples = 40
corners = ["tt"]
about = "offset from mismatch"
