include = "tests/cases/datasheet/case.limits.toml"

[[spec]]
name = "switch_vgs"
figure = "settling.switch_vgs_v"
max = 1.8
unit = "V"
about = "Peak gate-source voltage"

[[spec]]
name = "ron_input"
figure = "bootstrap_block.ron_input_ohm"
max = 100
unit = "ohm"
about = "Input switch on-resistance"
