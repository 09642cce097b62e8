# Stand-in sign-off configuration, a hand-written case for crossings.test
include = "crossings/limits.toml"

[[spec]]
name = "cm_mu_min"
figure = "sp.cm_mu_min"
min = 1.0
cell = "driver_2g4"

[[spec]]
name = "pair_s11_db"
figure = "sp.pair_s11_db"
max = -18.0
cell = "cascode_pair"

[[spec]]
name = "startup_idd_error_pct"
figure = "startup.startup_idd_error_pct"
max = 5.0
