# phosc: pH read-out hard macro on SKY130.
#   make typ                 the whole macro at typical: pH 4 to 10 as gate steps, 20 us gates,
#                            each pH, frequency and count read back
#   make test                what CI runs: pytest and the sign-off run
#   make trim COUNTS=file    7-bit offset and 6-bit gain codes from 1 ms counts (pH 4 and pH 10)
#   make netlist rtl         the leaf cells' SPICE (xschem) and the counter for d_cosim (Icarus)
# Not built yet (listed in signoff/pending): corners, layout, model, datasheet.

SHELL := /bin/bash
CELLS := bias sense offset_dac gain_dac starve_mirror ring buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist rtl typ test pytest signoff trim logic bridge corners layout model datasheet clean

all: netlist rtl

netlist: $(CELLS:%=build/xschem/%.spice)

# xschem needs $HOME/.xschem (CI runs with an empty HOME) and, when runs start together,
# an undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

rtl: build/rtl/phosc_counter.vvp

# The counter alone, for d_cosim. The stamp phosc_counter_built.sp, which the decks include, is
# written only after a good build: a missing .vvp would hang d_cosim, a missing stamp stops ngspice.
build/rtl/phosc_counter.vvp: rtl/phosc_counter.sv
	@mkdir -p build/rtl
	@rm -f build/rtl/phosc_counter_built.sp
	iverilog -g2012 -o $@.tmp $< && mv -f $@.tmp $@
	echo "* build/rtl/phosc_counter.vvp compiled from rtl/phosc_counter.sv by make rtl" > build/rtl/phosc_counter_built.sp

typ: netlist rtl
	$(PYTHON) benches/run_deck.py tt benches/typ.sp

trim:
	@test -n "$(COUNTS)" || { echo "make trim: give COUNTS=file" >&2; exit 2; }
	$(PYTHON) -m trim $(COUNTS)

logic:
	bash benches/logic.sh

bridge: rtl
	bash benches/bridge.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	signoff run signoff/phosc.toml

test: pytest signoff

corners layout model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
