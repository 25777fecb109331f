kind = "analog"
kit = "nokit"

[[spec]]
name = "core_area"
figure = "laser_driver.area_um2"
max = "250000 um2"
unit = "um2"
