* two sections, the nested deck loads only the first
.lib load
R3 out 0 2k
.endl load

.lib spare
.include spare.inc
.endl spare
