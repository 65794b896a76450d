# datasheet table test: a small configuration, its benches and the project's rows
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "reg"
deck = "benches/reg.sp"

[[bench]]
name = "eff"
deck = "benches/eff.sp"

[[bench]]
name = "cmp_offset"
deck = "benches/cmp_offset.sp"

[[bench]]
name = "unit"
deck = "benches/unit.sp"

[[bench]]
name = "tie"
deck = "benches/tie.sp"

[[bench]]
name = "startup_block"
deck = "benches/startup_block.sp"

[[bench]]
name = "logic"
command = "make -s logic"
no_corners = "Icarus"

[[bench]]
name = "model"
command = "python3 model/bench.py"
cell = "unit"

[[spec]]
name = "dead_ab"
figure = "unit.dead_ab_ps"
min = 100
max = 400
unit = "ps"
about = "Dead time, phase A to B"

[[spec]]
name = "tie_toggles"
figure = "tie.bad_toggles"
max = 0
unit = "count"
about = "Bad toggles at a tie"
corners = ["ss_cold"]

[[spec]]
name = "trip_mismatch"
figure = "startup_block.vtrip_mv"
min = 400
max = 600
samples = 30
unit = "mV"
about = "Start-up trip, every mismatch sample"
