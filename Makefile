BUILD   := build
VVP     := $(BUILD)/logic/laucap_cosim.vvp
PYTHON  ?= python3
CONFIG  := signoff/laucap.toml

.PHONY: all channel test signoff clean crossings run-vcm-shift run-testmode-uncoupled run-plate-double run-gm-cm-current run-supply-order

all: $(VVP)

$(VVP): logic/laucap_cosim.sv logic/laucap_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

channel: all
	signoff sim $(CONFIG) channel --corner typ

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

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

# VDDL rises 10 us after VDDA with EN low, at the fast corner
run-supply-order: all
	signoff sim $(CONFIG) powerdown --corner fast --at vddl_delay=10u

# short benches at the crossings of the ranges, outside CI
crossings: all
	scripts/crossings.sh

clean:
	rm -rf $(BUILD)
