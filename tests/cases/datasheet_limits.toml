# datasheet table test: a small locked limits file (rows of the specification)
kind = "models"
kit = "sky130"

[[spec]]
name = "ripple"
figure = "reg.ripple_mvpp"
max = 60
unit = "mV"
about = "Output ripple at 2 mA"

[[spec]]
name = "efficiency"
figure = "eff.efficiency_pct"
min = 52
unit = "%"
about = "Efficiency at 1.5 mA"

[[spec]]
name = "offset_sigma"
figure = "cmp_offset.offset_mv"
samples = 30
statistic = "sigma"
max = 8
unit = "mV"
about = "Comparator offset sigma"

[[spec]]
name = "efficiency_stretch"
figure = "eff.efficiency_pct"
min = 66
unit = "%"
about = "Efficiency at typical (stretch)"
corners = ["tt"]
stretch = true

[[spec]]
name = "regulation"
figure = "reg.vout_mean_mv"
min = 760
max = 840
unit = "mV"
about = "Mean output at 2 mA, every corner (main function)"

[[spec]]
name = "model_agreement"
figure = "model.ripple_error_pct"
max = 20
unit = "%"
about = "Model ripple against the transistors, |model - transistors| / transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "count"
about = "Logic bench failures"
corners = ["tt"]
