divider that prints vout twice, changed in between
V1 in 0 1.8
R1 in out 1k
R2 out 0 5k
.control
op
let vout = v(out)
print vout
let vout = vout * 2
print vout
.endc
.end
