kind = "analog"
kit = "nokit"

[[spec]]
name = "im3_suppression"
figure = "twotone.im3_supp_db"
min = 10
unit = "dB"
