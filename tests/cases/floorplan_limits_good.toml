kind = "analog"
kit = "nokit"

[[spec]]
name = "quiescent_current"
figure = "op.iq_ma"
max = 12
unit = "mA"

[[spec]]
name = "core_area"
figure = "laser_driver.area_um2"
max = 180000.5
unit = "um2"
