[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "amp_current"
figure = "openloop.amp_current_na"
max = 20
unit = "nA"
about = "amplifier supply current"

[[spec]]
name = "area"
figure = "pixel.area_um2"
max = 900
unit = "um2"
about = "pixel area"

[[spec]]
name = "capacity_high"
figure = "ramp.capacity_hi_ke"
min = 1107
max = 1353
unit = "ke-"
stretch = true
about = "charge capacity in 110 fF mode"
