kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "low"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 10
