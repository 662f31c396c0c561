kind = "analog"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 10
