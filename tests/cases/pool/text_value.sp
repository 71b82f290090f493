divider that echoes a word for vout
V1 in 0 1.8
R1 in out 1k
R2 out 0 5k
.control
op
echo vout = high
.endc
.end
