# Limits for the mismatch summary tests
[[spec]]
name = "trimmed"
figure = "offset.trimmed_mv"
min = -1
max = 1

[[spec]]
name = "untrimmed"
figure = "offset.untrimmed_mv"
min = -12
max = 12
