kind = "models"
kit = "sky130"

[[spec]]
name = "gain_error"
about = "Gain error at 10 MHz"
figure = "gain.err_db"
max = 1.0
unit = "dB"

[[spec]]
name = "gain_error_stretch"
about = "Gain error, stretch"
figure = "gain.err_db"
max = 0.5
unit = "dB"
stretch = true

[[spec]]
name = "logic_bench"
about = "Testbench failures"
figure = "logic.failures"
max = 0
