# phosc: pH read-out hard macro on SKY130.
#   make typ                 the whole macro at typical: pH 4 to 10 as gate steps, 20 us gates,
#                            each pH, frequency and count read back
#   make test                what CI runs: pytest and the three sign-off runs (core, drawn macro and
#                            the macro's rows, side by side)
#   make trim COUNTS=file    7-bit offset and 6-bit gain codes from 1 ms counts (pH 4 and pH 10)
#   make netlist rtl         the leaf cells' SPICE (xschem) and the counter for d_cosim (Icarus)
#   make flow                the digital block through the stock OpenROAD flow: routed
#                            violations and worst slack at the slow and fast corners
#   make layout              every drawn cell (Magic, layout/*.tcl) and the macro, build/layout/phosc_analog.gds,
#                            with its LEF, build/layout/phosc_analog.lef
#   make corners MC=1        the corner rows through the sign-off, with the trim's 20 mismatch
#                            samples (MC=0 leaves them out), as a table of figures
#   make model               the model's parameters at tt and its long records (docs/model_records.json)
#   make datasheet           docs/datasheet.md, its plots and the README's results table from
#                            the last sign-off run
#   make schematics          the leaf cells' pictures (docs/schematics/) from their schematics

SHELL := /bin/bash
CELLS := bias sense offset_dac gain_dac starve_mirror ring buffer_coupling buffer_inverters
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlist rtl typ test pytest signoff trim logic bridge flow corners layout model datasheet schematics clean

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

# the typ bench through the sign-off, then its counts as a table
typ: netlist rtl layout
	@mkdir -p build
	set -o pipefail; signoff sim signoff/phosc.toml typ --corner tt | tee build/typ.log
	@$(PYTHON) benches/typ_table.py build/typ.log

# The file's name reaches the trim as one word through the environment (make exports a variable
# set on its command line), never through the recipe's text: spaces and ';' stay in the name.
# GNU make itself exits 0 or 2 whatever a recipe returns; its "Error N" line and the line below
# carry the trim's own status (2 refused, 3 codes clamped).
trim:
	@test -n "$$COUNTS" || { echo "make trim: give COUNTS=file" >&2; exit 2; }
	@echo "$(PYTHON) -m trim \"$$COUNTS\""; status=0; $(PYTHON) -m trim "$$COUNTS" || status=$$?; \
	case $$status in \
	  0) ;; \
	  3) echo "make trim: trim exit status 3: codes clamped (printed above, named on standard error)" >&2 ;; \
	  2) echo "make trim: trim exit status 2: file refused" >&2 ;; \
	  *) echo "make trim: trim exit status $$status" >&2 ;; \
	esac; exit $$status

logic:
	bash benches/logic.sh

bridge: rtl
	bash benches/bridge.sh

# the digital block (counter and trim register) through the stock flow, into build/flow
flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side, sharing the cores: the core and the drawn macro in
# the background, their output printed when the macro's rows end. Any one failing fails the target.
signoff: netlist rtl layout
	@mkdir -p build
	status=0; \
	signoff run signoff/phosc_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/phosc_analog.toml > build/signoff_analog.log 2>&1 & analog=$$!; \
	signoff run signoff/phosc.toml || status=1; \
	wait $$core || status=1; \
	wait $$analog || status=1; \
	echo "== signoff run signoff/phosc_core.toml"; cat build/signoff_core.log; \
	echo "== signoff run signoff/phosc_analog.toml"; cat build/signoff_analog.log; \
	exit $$status

test: pytest signoff

# Drawn cells in build order: the leaves, the core, then the macro, which reads their GDS. Each
# script writes build/layout/CELL.gds before its DRC run and deletes it on any error, so a missing
# GDS fails. The cells in MERGED are simulated from their merged extraction (layout/extract.tcl,
# layout/netlist.py: docs/notes/layout.md).
DRAWN := bias offset_dac buffer_coupling buffer_inverters phosc_core phosc_analog
MERGED := offset_dac phosc_core phosc_analog
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
script = layout/$(if $(filter phosc_core,$1),core,$(if $(filter phosc_analog,$1),macro,$1)).tcl
schematic = $(if $(filter phosc_core phosc_analog,$1),spice/$1.spice,build/xschem/$1.spice)

layout:
	@mkdir -p build/layout
	@set -e; $(foreach c,$(DRAWN),\
	  rm -f build/layout/$(c).gds; echo "magic $(call script,$(c))"; \
	  $(MAGIC) $(call script,$(c)) </dev/null > build/layout/$(c).log 2>&1 \
	    || { tail -20 build/layout/$(c).log >&2; exit 1; }; \
	  grep -E '^$(c): DRC errors|^  [0-9]+ x ' build/layout/$(c).log || true; \
	  test -s build/layout/$(c).gds || { echo "make layout: no GDS written (see build/layout/$(c).log)" >&2; exit 1; };)
	@set -e; $(foreach c,$(MERGED),\
	  rm -rf build/layout/ext/$(c)_flat.* build/layout/$(c)_merged.spice; echo "extract $(c)"; \
	  CELL=$(c) $(MAGIC) layout/extract.tcl </dev/null > build/layout/$(c)_extract.log 2>&1 \
	    || { tail -20 build/layout/$(c)_extract.log >&2; exit 1; }; \
	  $(PYTHON) layout/netlist.py $(c) build/layout/ext/$(c)_flat.spice $(call schematic,$(c)) \
	    build/layout/$(c)_merged.spice;)

# The benches that carry corner rows through the sign-off, each at its rows' corners (the trim's
# rows at 27 C and 1.8 V): the analog benches in one run, the trim in a second, which alone takes
# the mismatch samples (signoff sim runs every bench it is given on them). signoff exits 1 on a
# missed row too, so each run's status is kept for the table, which fails on a failed run or a
# missing figure.
MC ?= 0
JOBS ?= $(shell nproc)
CORNER_BENCHES ?= transfer count startup buffer_loop buffer_swing offset_step trim
ANALOG_BENCHES := $(filter-out trim,$(CORNER_BENCHES))
TRIM_BENCH := $(filter trim,$(CORNER_BENCHES))
CORNER_RUNS := $(if $(ANALOG_BENCHES),build/corners/analog) $(if $(TRIM_BENCH),build/corners/trim)
corners: netlist rtl layout
	@rm -rf build/corners
	@mkdir -p $(CORNER_RUNS)
	$(if $(ANALOG_BENCHES),signoff sim signoff/phosc.toml $(ANALOG_BENCHES) --samples 0 -j $(JOBS) \
	  --out build/corners/analog/run 2>&1 | tee build/corners/analog/sim.log; \
	  echo $${PIPESTATUS[0]} > build/corners/analog/sim.status)
	$(if $(TRIM_BENCH),signoff sim signoff/phosc.toml trim --samples $(if $(filter 1,$(MC)),20,0) -j $(JOBS) \
	  --out build/corners/trim/run 2>&1 | tee build/corners/trim/sim.log; \
	  echo $${PIPESTATUS[0]} > build/corners/trim/sim.status)
	$(PYTHON) benches/corner_table.py $(CORNER_RUNS) $(if $(and $(TRIM_BENCH),$(filter 1,$(MC))),--samples 20)

model: netlist layout
	@rm -rf build/model/tt build/model/samples build/model/temperatures
	status=0; \
	signoff sim signoff/phosc.toml model --corner tt --out build/model/tt || status=1; \
	signoff sim signoff/phosc.toml model_blocks --corner tt --samples 20 -j $(JOBS) \
	  --out build/model/samples || status=1; \
	signoff sim signoff/phosc.toml model_blocks --corner tt --at temp=0,70 -j $(JOBS) \
	  --out build/model/temperatures || status=1; \
	$(PYTHON) -m model records --nominal build/model/tt/spec/model/tt \
	  --samples build/model/samples/spec/model_blocks \
	  --temperatures build/model/temperatures/spec/model_blocks \
	  --out docs/model_records.json --data docs/data || status=1; \
	exit $$status

# The datasheet and the README's results table from the last sign-off run in build/signoff (one
# run folder a configuration, signoff/NAME.toml into build/signoff/NAME; its tables are copied into
# docs/data), or, where none was run here, from the tables committed in docs/data; the leaf cells'
# pictures are drawn again from their schematics (rsvg-convert and pngquant: .ci/run installs
# them), and the drawn macro's picture from build/layout/phosc_analog.gds once it is drawn.
datasheet:
	bash docs/schematics.sh
	@if [ -f build/signoff/phosc/report.json ]; then \
	  echo "$(PYTHON) docs/datasheet.py tables"; $(PYTHON) docs/datasheet.py tables || exit 1; \
	else \
	  echo "make datasheet: no sign-off run in build/signoff, so the tables committed in docs/data are used"; \
	fi
	$(PYTHON) docs/datasheet.py write

schematics:
	bash docs/schematics.sh

clean:
	rm -rf build spec
