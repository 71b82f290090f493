R2 out 0 2k
