BUILD   := build
VVP     := $(BUILD)/logic/laucap_cosim.vvp
PYTHON  ?= python3
CONFIG  := signoff/laucap.toml
GDS     := $(BUILD)/gds/gm_core.gds

# the kit's PCells need KLayout's Python module and the kit's KLayout tree
PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout layout-image channel noise flow test signoff clean run-vcm-shift run-testmode-uncoupled run-plate-double run-gm-cm-current run-noise-devices run-noise-transient run-mismatch crossings crossings-conversion run-sensor-ends run-supply-order run-open-sensor

all: $(VVP) layout

layout: $(GDS)

$(GDS): layout/gm_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/gm_core.py $@

layout-image: $(GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(GDS) doc/gm_core.png

$(VVP): logic/laucap_cosim.sv logic/laucap_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

channel: all
	signoff sim $(CONFIG) channel --corner typ

noise:
	signoff sim $(CONFIG) noise --corner slow -j 1

# the sequencer through the stock ORFS flow, routed (a few minutes)
flow:
	flow/run.sh $(BUILD)/flow

# on a fresh machine the tests bring in what they import
test:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/gm.toml

# recorded runs of the design review, each at typical
run-vcm-shift: all
	signoff sim $(CONFIG) channel --corner typ --at vcm_shift=0.01

run-testmode-uncoupled: all
	signoff sim $(CONFIG) testmode --corner typ --at c_couple=0

run-plate-double: all
	scripts/plate_double.sh

# 100 nA of common-mode current into both summing nodes, 2 % of a 5 uA load
run-gm-cm-current: all
	signoff sim $(CONFIG) gm_offset --corner typ --samples 0 --at cm_current=100n

# recorded noise runs, outside the sign-off configuration
run-noise-devices:
	signoff sim runs/noise.toml noise_devices --corner slow -j 1
	signoff sim runs/noise.toml noise_devices --corner typ -j 1

run-noise-transient: all
	signoff sim runs/noise.toml noise_transient --corner typ -j 1

# three fixed seeds of the channel in each mode at typical, two runs at a time
run-mismatch: all
	signoff sim runs/mismatch.toml channel testmode --corner typ -j 2

# VDDL rises 10 us after VDDA with EN low, at the fast corner
run-supply-order: all
	signoff sim $(CONFIG) powerdown --corner fast --at vddl_delay=10u

# the sensor opened for 24 samples, then EN toggled with it restored
run-open-sensor: all
	signoff sim runs/open_sensor.toml open_sensor --corner typ -j 1

# short benches at the crossings of the ranges, outside CI
crossings: all
	scripts/crossings.sh short

# channel, test mode and the output hold bench at the crossings, about four
# hours of one core in all
crossings-conversion: all
	scripts/crossings.sh conversion

# the channel with the supported sensor at the ends of its loop gain
run-sensor-ends: all
	scripts/sensor_ends.sh

clean:
	rm -rf $(BUILD)
