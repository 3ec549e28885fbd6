include = "tests/cases/plots_rows.limits.toml"

[[spec]]
name = "pm_loop"
about = "Phase margin of the loop"
figure = "loop_bias.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "wake"
about = "Wake-up time"
figure = "wake.t_wake_ns"
max = 1000
unit = "ns"
