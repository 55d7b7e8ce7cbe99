PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := kostep_ldo kostep_bias kostep_dac kostep_stage kostep_replica kostep_combiner kostep_buffer kostep_div8
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist test signoff main crossings clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top .subckt; restore it so the cell can be included as it is
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $< >build/netlist/raw/$*.log 2>&1
	test -s build/netlist/raw/$*.spice
	$(PYTHON) tools/subckt.py build/netlist/raw/$*.spice >$@

test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/kostep.toml

# the whole circuit from enable at typical, then its spectrum at mid code
main: netlist
	signoff sim signoff/kostep.toml start --corner tt --out build/main/start
	signoff sim signoff/kostep.toml out --corner tt --at code=16 --samples 0 --out build/main/out

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(c):reg_loop $(c):rep_loop $(c):stage $(c):out)
crossings: netlist
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -I RUN sh -c 'c=$${0%%:*}; b=$${0#*:}; \
	  signoff sim benches/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c/$$b \
	  >build/crossings/$$c-$$b.log 2>&1' RUN
	tail -n +1 build/crossings/*.log

clean:
	rm -rf build
