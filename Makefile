PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test clean

all: build/readout_cosim.vvp

build/readout_cosim.vvp: rtl/readout_cosim.sv rtl/readout.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

sim: all layout
	$(SIGNOFF) sim signoff/pucsunspike.toml array --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the pending list is printed last.
check: all layout test
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

.PHONY: layout
layout:
	$(PYTHON_EXE) layout/pixel_array.py

clean:
	rm -rf build
