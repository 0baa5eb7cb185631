kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "column_error"
figure = "sweep.column_error_lsb"
max = 0.5
unit = "LSB"
about = "worst |column voltage - count x VDD/16| before conversion"

[[spec]]
name = "count_mismatch"
figure = "sweep.count_errors"
max = 0
unit = "counts"
about = "counts decoded wrongly in the fixed-seed mismatch run"
samples = 2

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 5
unit = "mV"
about = "input-referred offset sigma at VDD/2"
samples = 3
statistic = "sigma"
corners = ["tt"]
at = {level = [0.5]}

[[spec]]
name = "model_agreement"
figure = "model.code_diff_lsb"
max = 1
unit = "LSB"
about = "worst |model code - transistor code| over counts 0 to 16"
corners = ["tt"]
