resistor divider
V1 in 0 1.8
R1 in out {{R1}}
R2 out 0 {{R2}}
.control
op
let vout = v(out)
let supply = i(V1)
print vout supply
.endc
.end
