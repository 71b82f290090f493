* lower half of the nested divider
.include inner.inc
.lib parts.lib load
