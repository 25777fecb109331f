# A limits file whose corner names its process without quotes, so it is not TOML.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = tt
vdd = 3.3
temp = 27
