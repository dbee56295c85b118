# Datasheet test configuration, whose own rows follow the included ones
include = "tests/cases/datasheet.limits.toml"

[[cell]]
name = "lookcell"
layout = "build/gds/lookcell.gds"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet_bench.sp"

[[bench]]
name = "bias"
deck = "tests/cases/noise_schematic.spice"

[[bench]]
name = "model"
command = "true"
cell = ["lookcell"]

[[spec]]
name = "model_hd3"
figure = "model.hd3_dbc"
unit = "dBc"
stretch = true
about = "HD3 of the model"

[[spec]]
name = "flatness"
figure = "ac.flatness_db"
unit = "dB"
corners = ["tt"]
at = {vdd = [1.71, 1.8], temp = [27, 85]}
about = "flatness"

[[spec]]
name = "sink_match"
figure = "bias.ib_match_pct"
unit = "%"
about = "sinks against each other"
