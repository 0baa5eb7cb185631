include = "datasheet_limits.toml"

[[bench]]
name = "sweep"
deck = "benches/sweep.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[spec]]
name = "decode_margin"
figure = "sweep.decode_margin_lsb"
min = 0.375
unit = "LSB"
about = "smallest |CL - VDAC| at a firing edge"
