# ------------------------------------------------------------------------------
# curves_corners.toml  Corners of curves.toml, included as the limits are
# ------------------------------------------------------------------------------
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.65
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.95
temp = 85
