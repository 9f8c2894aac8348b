include = "tests/cases/datasheet/case.limits.toml"

[[spec]]
name = "droop"
figure = "step.droop_mv"
max = 1
unit = "mV"
about = "held sample droop"

[[spec]]
name = "droop_typical"
figure = "step.droop_mv"
max = 1
unit = "mV"
corners = ["tt"]
reason = "the typical corner alone"
about = "held sample droop at tt"
