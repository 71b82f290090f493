#!/bin/sh
# Stand-in for a program that runs a script: prints its version, or runs the script named last
if [ "$1" = -version ]; then
    echo "faketool 1.0"
    exit 0
fi
for last; do :; done
exec sh "$last"
