include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "inl"
figure = "ramp.inl_pct"
max = 1
unit = "%"
about = "integration nonlinearity"

[[spec]]
name = "reset_settle"
figure = "reset.settle_us"
max = 20
unit = "us"
about = "reset settling"

[[spec]]
name = "col_low_v"
figure = "readout.col_low_v"
min = 0.2
unit = "V"
about = "dark column level"

[[spec]]
name = "noise_e"
figure = "noise.noise_e"
stretch = true
unit = "e-"
about = "output noise in electrons"
