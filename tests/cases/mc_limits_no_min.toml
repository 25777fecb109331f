kind = "analog"
kit = "nokit"

[[spec]]
name = "im3_suppression_mc"
figure = "twotone.im3_supp_db"
samples = 30
unit = "dB"
