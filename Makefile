PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK

BUILD := build
CELLS := ota rstnet bank cmp ladder core
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
COUNTER := $(BUILD)/logic/seg_counter.spice
LAYOUT := $(BUILD)/layout/core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists logic layout clean

all: netlists logic layout

layout: $(LAYOUT)

netlists: $(NETLISTS)

logic: $(COUNTER)

# xschem wants a ~/.xschem; several at once need the undo setting in xschemrc
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(BUILD)/xschem) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

$(BUILD)/xschem/core.spice: $(foreach cell,ota rstnet cmp,xschem/$(cell).sch xschem/$(cell).sym)

# yosys's abc hangs with a long TMPDIR
$(BUILD)/logic/seg_counter.v: rtl/seg_counter.sv flow/synth.tcl
	@mkdir -p $(BUILD)/logic
	TMPDIR=/tmp NETLIST=$@ yosys -q -l $(BUILD)/logic/synth.log -c flow/synth.tcl

$(COUNTER): $(BUILD)/logic/seg_counter.v flow/cdl.tcl
	NETLIST=$< CDL=$@ openroad -exit -no_init flow/cdl.tcl > $(BUILD)/logic/cdl.log 2>&1
	@grep -q '^\.SUBCKT seg_counter act1 ' $@

# the integrator core: ota, rstnet and cmp drawn from the kit's generators, placed and wired
$(LAYOUT): layout/core.tcl layout/ota.tcl layout/rstnet.tcl layout/cmp.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@

clean:
	rm -rf $(BUILD)

.PHONY: line test

# main job: one line of the channel at the typical corner
line: all
	signoff sim signoff/munrangectia.toml line --corner tt

test: all
	tclsh tests/all.tcl

.PHONY: crossings

# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
crossings: all
	bash benches/crossings.sh doc/crossings.md

.PHONY: plots datasheet-plots

# outside CI: the layout picture and the datasheet's curves in doc/
plots: doc/core_layout.png datasheet-plots

# the model bench at the three corners and the line bench at tt, side by side, then doc/plots.py
PLOTS := build/plots
datasheet-plots: all
	@rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	pids=""; \
	for c in tt ss_cold ff_hot; do \
	    signoff sim signoff/munrangectia.toml model --corner $$c --out $(PLOTS)/model-$$c > $(PLOTS)/model-$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff sim signoff/munrangectia.toml line --corner tt --out $(PLOTS)/line > $(PLOTS)/line.log 2>&1 & pids="$$pids $$!"; \
	for p in $$pids; do wait $$p || exit 1; done
	python3 doc/plots.py $(PLOTS)

doc/core_layout.png: $(LAYOUT) doc/core_layout.py
	$(PYTHON_EXE) doc/core_layout.py $(LAYOUT) $@

.PHONY: flow

# the stock OpenROAD flow on the counter, measured at the slow and fast corners (run folder build/flow)
flow:
	bash flow/run.sh
