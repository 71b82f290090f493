divider whose lower half comes from include files
V1 in 0 1.8
R1 in out 1k
.include outer.inc
.control
op
let vout = v(out)
print vout
.endc
.end
