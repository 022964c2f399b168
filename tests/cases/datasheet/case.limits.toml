# Rows of the datasheet tests (locked part)

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 125

[[spec]]
name = "settling_fast"
figure = "settling.settle_error_mv"
max = 0.5
unit = "mV"
about = "Settling error, fast range"

[[spec]]
name = "loop_pm_slow"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "Phase margin, slow range"

[[spec]]
name = "offset_trimmed_fast"
figure = "offset.trimmed_mv"
min = -1
max = 1
unit = "mV"
about = "Offset after trim, fast range"

[[spec]]
name = "offset_untrimmed_fast"
figure = "offset.untrimmed_mv"
min = -12
max = 12
unit = "mV"
about = "Offset before trim, fast range"

[[spec]]
name = "model_fast"
figure = "model.settling_time_error_pct"
min = -15
max = 15
unit = "%"
about = "Model settling time, fast range"
