# A limits file for a kit that is not on this machine; corners.py must refuse it.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
