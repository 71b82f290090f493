#!/bin/sh
# Stands in for a yosys that exits 0 and writes no log
exit 0
