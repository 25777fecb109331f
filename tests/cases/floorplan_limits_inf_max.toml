kind = "analog"
kit = "nokit"

[[spec]]
name = "core_area"
figure = "laser_driver.area_um2"
max = inf
unit = "um2"
