# tt codes for the mismatch report tests

[corner.tt]
w2 = -16
w3 = -18

[corner.ss_hot]
w2 = -10
w3 = -23
