kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 51
unit = "MHz"
