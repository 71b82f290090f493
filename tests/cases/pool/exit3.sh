#!/bin/sh
# Runs ngspice, then exits 3 whatever ngspice returned (but not for -v)
ngspice "$@"
if [ "$1" = "-v" ]; then
    exit 0
fi
exit 3
