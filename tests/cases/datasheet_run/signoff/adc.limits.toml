kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ff_hot"
process = "ff"

[[spec]]
name = "function_corners"
figure = "convert.abs_err_lsb"
max = 1.5
unit = "LSB"

[[spec]]
name = "ripple_spread"
figure = "ripple.spread_lsb"
max = 2
unit = "LSB"
at = {vdd = [1.65, 1.95]}

[[spec]]
name = "preamp_noise"
figure = "preamp.noise_mv"
max = 0.6
unit = "mV rms"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 60
unit = "dB"
stretch = true

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.9
unit = "LSB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
