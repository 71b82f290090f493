divider with an include that does not exist
V1 in 0 1.8
.include absent.inc
R1 in out 1k
.end
