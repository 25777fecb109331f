include = "signoff/laser_driver.limits.toml"

[[cell]]
name = "laser_driver"
layout = ""
schematic = "build/cells/laser_driver.spice"

[[bench]]
name = "twotone"
command = "python3 -m selmora.benches twotone"
cell = "laser_driver"
