[corner]
tt = 22

[corner.ss_hot]
w2 = -8
w3 = -22
