# Codes for tt alone; the driver budget must refuse to run ss_hot without its own.

[corner.tt]
w2 = -16
w3 = -18
