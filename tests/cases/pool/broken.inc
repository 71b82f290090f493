* names a file that does not exist
.include absent_inner.inc
