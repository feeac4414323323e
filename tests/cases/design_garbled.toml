kit = "sky130"

[input_pair
cell = "pga2_input_pair"
model = "pfet_01v8_lvt"
width = 120.0
