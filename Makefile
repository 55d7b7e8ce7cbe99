PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := kostep_ldo kostep_bias kostep_dac kostep_stage kostep_replica kostep_combiner kostep_buffer kostep_div8
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
RING_LEAVES := kostep_stage kostep_replica kostep_combiner

.PHONY: all netlist test signoff main crossings range clean layout kit-rules picture merged trial buffer-ac

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top .subckt; restore it so the cell can be included as it is
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $< >build/netlist/raw/$*.log 2>&1
	test -s build/netlist/raw/$*.spice
	$(PYTHON) tools/subckt.py build/netlist/raw/$*.spice >$@

# the drawn cell replaces the estimated wire loads, which LVS would see as extra devices
build/netlist/lvs/%.spice: build/netlist/%.spice tools/subckt.py
	@mkdir -p build/netlist/lvs
	$(PYTHON) tools/subckt.py --no-wire-loads build/netlist/raw/$*.spice >$@

build/netlist/kostep_ring.spice: $(RING_LEAVES:%=build/netlist/lvs/%.spice) spice/kostep_ring.spice
	cat $^ >$@

netlist: build/netlist/kostep_ring.spice

layout: build/layout/kostep_ring.gds

build/layout/kostep_ring.gds: layout/kostep_ring.tcl layout/mark_resistors.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kostep_ring.tcl >magic.log 2>&1 </dev/null
	grep " wire:\| trunk:" build/layout/magic.log
	test -s build/layout/kostep_ring.gds
	$(PYTHON_EXE) layout/mark_resistors.py build/layout/kostep_ring.gds

# the extracted ring with its parallel fingers merged, which signoff simulates in place of Magic's
merged: build/extracted/kostep_ring.merged.spice

build/extracted/kostep_ring.merged.spice: build/layout/kostep_ring.gds build/netlist/kostep_ring.spice tools/merge_fingers.py
	signoff extract signoff/kostep_ring.toml -D ring_extracted= kostep_ring
	$(PYTHON) tools/merge_fingers.py build/extracted/kostep_ring.spice >$@

kit-rules: build/layout/kostep_ring.gds
	$(PYTHON_EXE) tools/kit_rules.py build/layout/kostep_ring.gds

# the committed picture in doc/
picture: build/layout/kostep_ring.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/kostep_ring.gds doc/kostep_ring.png

# both configurations at once; the drawn core's report is printed after the whole circuit's
test: netlist kit-rules merged
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	signoff run signoff/kostep_ring.toml >build/signoff-ring.log 2>&1 & ring=$$!; \
	signoff run signoff/kostep.toml; core=$$?; \
	wait $$ring; status=$$?; cat build/signoff-ring.log; test $$core -eq 0 && test $$status -eq 0

# the leaf schematics with their estimated wire loads in place of the drawn core, for trials before it is drawn
trial: netlist
	@mkdir -p build/trial
	cat $(RING_LEAVES:%=build/netlist/%.spice) spice/kostep_ring.spice >build/trial/kostep_ring.spice
	cp $(NETLISTS) build/trial/
	sed 's#build/netlist/{cell}.spice#build/trial/{cell}.spice#' signoff/kostep.toml >build/trial.toml

# the buffer's small-signal gain from the summing node at typical, with the kit's start-up file for its models
buffer-ac: netlist
	@mkdir -p build/buffer_ac
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/buffer_ac/
	cd build/buffer_ac && PDK=$(PDK) ngspice -b ../../benches/buffer_ac.sp | grep ' = '

# the whole circuit from enable at typical, then its spectrum at mid code
main: netlist
	signoff sim signoff/kostep.toml start --corner tt --out build/main/start
	signoff sim signoff/kostep.toml out --corner tt --at code=16 --samples 0 --out build/main/out

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSING_JOBS ?= 4
CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(c):reg_loop $(c):rep_loop $(c):stage $(c):out)
crossings: netlist
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -P $(CROSSING_JOBS) -I RUN sh -c 'c=$${0%%:*}; b=$${0#*:}; \
	  signoff sim benches/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c/$$b \
	  >build/crossings/$$c-$$b.log 2>&1' RUN; status=$$?; \
	tail -n +1 build/crossings/*.log; exit $$status

# codes 0 and 31 and the replica's drop at every crossing of 3.0 and 3.6 V with -20 and 85 C, for tt, ss and ff
# transistors with each corner's own passives, once, outside CI
RANGE_JOBS ?= 7
range: netlist merged
	signoff sim signoff/kostep.toml out rep_loop --corner tt,ss_cold,ff_hot --at code=0,31 --at vdd=3.0,3.6 \
	  --at temp=-20,85 --samples 0 -j $(RANGE_JOBS) --out build/range

clean:
	rm -rf build

# the model's parameter files, from a model bench run at each corner, one corner at a time
MODEL_CORNERS := tt ss_cold ff_hot
.PHONY: model-params
model-params: netlist merged
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/kostep.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	  params=build/model/$$corner/spec/model/$$corner/params.txt; \
	  test -s $$params || exit 1; \
	  sed '1s/^# generated by /# generated by make model-params from /' $$params >model/params/$$corner.txt; \
	done

# the calibration FSM's bench around the model and its reset test, in Icarus
.PHONY: logic
logic:
	bash benches/logic.sh

# the kit's OpenROAD flow on the calibration FSM, its slack at both corners and its violations
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# the datasheet's curves, from the run folders of the last `signoff run signoff/kostep.toml`
.PHONY: datasheet
datasheet:
	PYTHONPATH=. $(PYTHON) tools/datasheet_plots.py build/signoff/kostep/spec doc
