.PHONY: setup run test

setup:
	bash .ci/setup

run: setup
	tclsh zilk run

test: setup
	tclsh tests/all.tcl
