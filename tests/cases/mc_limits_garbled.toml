kind = "analog"

[[spec]
name = "im3_suppression_mc"
min = 10
