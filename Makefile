PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := ota rstnet bank cmp ladder
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a ~/.xschem; several at once need the undo setting in xschemrc
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(BUILD)/xschem) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

clean:
	rm -rf $(BUILD)
