PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test clean noise spike model sweeps

all: build/readout_cosim.vvp build/pixel.osdi

build/readout_cosim.vvp: rtl/readout_cosim.sv rtl/readout.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/pixel.osdi: models/pixel.va
	mkdir -p build
	openvaf $< -o $@

# The run goes on in the background while its ngspice log is read once a minute for the
# co-simulated readout's clock count, which is the only line ngspice writes during the
# transient. The exit status is signoff's own.
SIM_LOG := build/signoff/pucsunspike.sim.array/spec/array/tt/run.log

sim: all layout
	@echo "Running the array bench (benches/array.sp) at tt on the extracted array with the"
	@echo "co-simulated readout, 515 clocks in 51.5 us, for about ten minutes."
	@$(SIGNOFF) sim signoff/pucsunspike.toml array --corner tt & run=$$!; \
	trap 'kill $$run 2>/dev/null; exit 130' INT TERM; \
	start=$$(date +%s); next=$$((start + 60)); \
	while kill -0 $$run 2>/dev/null; do \
		sleep 2; \
		if [ $$(date +%s) -ge $$next ]; then \
			next=$$((next + 60)); \
			reached=$$(grep -h '^readout_cosim:' $(SIM_LOG) 2>/dev/null | tail -n 1 | sed 's/^readout_cosim: //'); \
			echo "  $$(( ($$(date +%s) - start) / 60 )) min: $${reached:-starting}"; \
		fi; \
	done; \
	wait $$run

test:
	$(PYTHON) -m pytest -q tests

# The main configuration runs on all cores but one, and the two small ones side by side
# with one core each. They end within about a quarter of an hour, and from then on the
# runs no longer outnumber the cores. Each writes its own log, and the logs are printed
# whole afterwards in a fixed order so the output does not interleave.
CORES ?= $(shell nproc)
SMALL_CONFIGS := signoff/crossings.toml signoff/pixel_array.toml
MAIN_CONFIGS := $(filter-out $(SMALL_CONFIGS),$(CONFIGS))
MAIN_CORES = $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )))

check: all layout test
	@mkdir -p build/check; rm -f build/check/*.status; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case " $(SMALL_CONFIGS) " in *" $$config "*) cores=1 ;; *) cores=$(MAIN_CORES) ;; esac; \
		( $(SIGNOFF) run $$config -j $$cores > build/check/$$name.log 2>&1; \
		  echo $$? > build/check/$$name.status ) & \
	done; \
	echo "running $(notdir $(MAIN_CONFIGS)) on $(MAIN_CORES) cores and $(notdir $(SMALL_CONFIGS)) on one each, logs in build/check"; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "--- $$config"; \
		cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# MODEL FITS
# Each card comes from the model bench's run at its corner. The run's header, netlist and
# simulator settings are kept beside it for the sweeps.
MODEL_SOURCES := benches/model.py meas/model.py benches/single_pixel.spice benches/photodiode.spice \
	cells/pixel.spice cells/comparator.spice cells/bias.spice

build/model/pixel_%.spice: $(MODEL_SOURCES) build/pixel.osdi
	rm -rf build/model/$*
	mkdir -p build/model/$*
	$(SIGNOFF) sim signoff/pucsunspike.toml model --corner $* --out build/signoff/model_$*
	cp build/signoff/model_$*/spec/model/$*/header.spice build/signoff/model_$*/spec/model/$*/cells.spice \
		build/signoff/model_$*/spice/.spiceinit build/model/$*/
	cp build/signoff/model_$*/spec/model/$*/pixel_fit.spice $@

model: build/model/pixel_tt.spice build/model/pixel_slow.spice build/model/pixel_fast.spice

# Outside CI. The transistor points take about two minutes on two cores.
sweeps: build/model/pixel_tt.spice build/model/pixel_fast.spice
	$(PYTHON) benches/model_sweeps.py

.PHONY: layout
layout:
	$(PYTHON_EXE) layout/pixel_array.py

clean:
	rm -rf build

# DATASHEET
# Outside CI. Each prints or writes what the datasheet quotes.

noise:
	for corner in tt slow fast; do $(SIGNOFF) sim signoff/pucsunspike.toml noise --corner $$corner || exit 1; done

spike: all layout
	$(SIGNOFF) sim signoff/pucsunspike.toml pixel --corner tt
	$(PYTHON) plots/spike.py build/signoff/pucsunspike.sim.pixel/spec/pixel/tt/pixel.dat doc/spike.png

# SUN SPOT RECORD
# Outside CI. benches/spot.py writes doc/spot.png and build/spot/spot_table.md,
# whose table doc/spot.md records.
.PHONY: spot resolve
spot: build/pixel.osdi build/readout_cosim.vvp build/model/pixel_tt.spice
	$(PYTHON) benches/spot.py

# The highest photocurrent whose events the readout resolves, on the model at tt.
resolve: build/pixel.osdi build/readout_cosim.vvp build/model/pixel_tt.spice
	$(PYTHON) benches/resolve.py

# READOUT LOGIC
# The same scripts that the command benches in signoff/pucsunspike.toml run.
.PHONY: readout-bench readout-reset readout-flow

readout-bench:
	benches/icarus_bench.sh readout_bench failures

readout-reset:
	benches/icarus_bench.sh readout_reset unknowns

readout-flow:
	flow/readout_flow.sh
