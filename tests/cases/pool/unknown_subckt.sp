divider with an undefined subcircuit
V1 in 0 1.8
R1 in out 1k
X1 out 0 nosuch
.control
op
let vout = v(out)
print vout
.endc
.end
