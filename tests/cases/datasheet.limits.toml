# Included part of the datasheet test configuration, with the corners and two rows

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 16.5
unit = "dB"
about = "gain at 50 MHz"

[[spec]]
name = "model"
figure = "model.gain_error_db"
unit = "dB"
about = "model gain less transistor gain"
