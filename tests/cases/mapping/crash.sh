#!/bin/sh
# Stands in for a yosys that crashes
kill -SEGV $$
