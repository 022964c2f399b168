# Configuration case: a row without its figure
[[spec]]
name = "power_fast"
about = "Supply power, fast range"
max = 3.5
