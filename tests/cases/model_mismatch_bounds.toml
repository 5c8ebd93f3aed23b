# the two mismatch rows the model bench sweeps, with the plan's bounds, for the model's own tests and scratch runs
[[spec]]
name = "bbpd_offset_3sigma"
figure = "bbpd_mismatch.offset_ps"
max = 2
unit = "ps"

[[spec]]
name = "prop_asymmetry"
figure = "prop_mismatch.asymmetry_pct"
min = -5
max = 5
unit = "%"
