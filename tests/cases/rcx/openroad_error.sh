#!/bin/sh
# Stand-in for OpenROAD that prints an error line and exits 0
if [ "$1" = -version ]; then
    echo "26Q2 stand-in"
    exit 0
fi
echo "[INFO ODB-0127] Reading DEF file: design.def"
echo "[ERROR ODB-0421] DEF parser returns an error!"
exit 0
