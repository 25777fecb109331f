kind = "analog"
kit = "nokit"

[[spec]]
name = "im3_suppression"
figure = "twotone.im3_supp_db"
min = 10
samples = 5
unit = "dB"

[[spec]]
name = "im3_suppression_mc"
figure = "twotone.im3_supp_db"
min = 12.5
samples = 40
unit = "dB"
