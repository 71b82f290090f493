#!/bin/sh
# Stands in for an OpenSTA that crashes
kill -SEGV $$
