# The wire script with no result line: it reads the library and the list, and prints nothing
read_liberty $::env(ZILK_LIBERTY)
set channel [open $::env(ZILK_WIRES)]
close $channel
