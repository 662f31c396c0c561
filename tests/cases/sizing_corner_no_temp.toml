kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 10
