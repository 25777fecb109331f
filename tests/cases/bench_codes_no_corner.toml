# Codes written at the top level instead of under [corner.NAME].

w2 = 22
w3 = -17
