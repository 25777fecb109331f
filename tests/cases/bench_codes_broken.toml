[corner.tt]
w2 = 22
w3 = = -17
