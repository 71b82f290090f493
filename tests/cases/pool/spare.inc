R4 out 0 1
