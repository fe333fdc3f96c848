# A design file whose back-annotation names no wiring table under its key
[target]
frequency_ghz = 2.5
vdd = 1.2
tank_ff = 280
load_ff = 20
swing_mvpp = 500

[coarse]
span = 2.2
supply_ma = 6

[pair]
current_ma = 0.13

[fai]
topology = "tailed_pair"

[back_annotation]
table = "design/wiring.csv"
