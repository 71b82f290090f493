divider that echoes a variable set by the spiceinit
V1 in 0 1.8
R1 in out 1k
R2 out 0 1k
.control
op
let vout = v(out)
print vout
echo mark = $zilk_mark
.endc
.end
