# The largest magnitudes a 6-bit sign and magnitude code holds.

[corner.tt]
w2 = 63
w3 = -63

[corner.ss_hot]
w2 = -63
w3 = 63
