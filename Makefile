# sdm macro build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias vcmgen int1_core int2_core int_sw comparator clkgen lvlup lvldn
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all netlist seq layout layout_png budget model unit test signoff dc sine crossings datasheet clean

all: netlist seq

# xschem leaf netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# sequencer synthesised onto sg13g2_stdcell, as gates and as SPICE, and
# compiled for co-simulation in the whole-modulator benches
seq: build/seq/seq.spice build/seq/seq_cosim.vvp

build/seq/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/seq.sv rtl/seq_cosim.sv

build/seq/seq.v build/seq/seq.json &: rtl/seq.sv rtl/seq_synth.tcl
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c rtl/seq_synth.tcl
	@test -s build/seq/seq.v || { echo "yosys wrote no netlist for seq"; exit 1; }

build/seq/seq.spice: build/seq/seq.json rtl/seq_spice.py
	$(PYTHON) rtl/seq_spice.py $< $@

# drawn cells, each by its own script with the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS := int1_core int_sw int2_core comparator clkgen

layout: $(LAYOUTS:%=build/layout/%.mag)

# Every cell shares build/layout, where the generators write their devices
$(LAYOUTS:%=build/layout/%.mag) &: $(LAYOUTS:%=layout/%.tcl)
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "magic layout/$$cell.tcl"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl > $$cell.log 2>&1) \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  grep "^$$cell:" build/layout/$$cell.log; \
	  test -s build/layout/$$cell.mag || { echo "magic wrote no layout for $$cell"; exit 1; }; \
	done

# pictures of the layouts for the documents
layout_png: layout
	$(PYTHON_EXE) layout/render.py build/layout/int1_core.gds doc/int1_core_layout.png 1000
	$(PYTHON_EXE) layout/render.py build/layout/int_sw.gds doc/int_sw_layout.png 700
	$(PYTHON_EXE) layout/render.py build/layout/int2_core.gds doc/int2_core_layout.png 700
	$(PYTHON_EXE) layout/render.py build/layout/comparator.gds doc/comparator_layout.png 800
	$(PYTHON_EXE) layout/render.py build/layout/clkgen.gds doc/clkgen_layout.png 1000

# noise budget
budget:
	$(PYTHON) -m model.budget

# model on the ideal loop; the budget bench runs it on the blocks of a corner
model:
	$(PYTHON) -m model.modulator

unit:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration, then the open items
signoff: netlist seq layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	times > build/signoff_times.txt; \
	echo "sign-off CPU time, user and system of the runs above: $$(tail -n 1 build/signoff_times.txt)"; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: netlist unit signoff

# DC conversion at the typical corner; signoff prints only at the end, so
# the sequencer's progress lines are followed in the bench's own log
dc: netlist seq layout
	@rm -rf build/dc
	@signoff sim signoff/sdm.toml dc --corner tt --samples 0 --out build/dc & sim=$$!; \
	  tail --pid=$$sim -n +1 -F build/dc/spec/dc/tt/run.log 2>/dev/null | grep --line-buffered '^progress:'; \
	  wait $$sim

# one period of a 4 kHz sine at -3 dBFS, 1024 cycles, on sdm from power-down
sine: netlist seq layout
	@rm -rf build/sine
	@corner=$(or $(CORNER),tt); \
	  signoff sim benches/long.toml sine --corner $$corner --samples 0 --out build/sine & sim=$$!; \
	  tail --pid=$$sim -n +1 -F build/sine/spec/sine/$$corner/run.log 2>/dev/null | grep --line-buffered '^progress:'; \
	  wait $$sim

# shortest bench of each cell at the crossings of the ranges, outside CI
crossings: netlist layout
	$(PYTHON) benches/crossings.py $(CROSSINGS_ARGS)

# datasheet tables and curves from the last sign-off run and the model
datasheet:
	$(PYTHON) doc/datasheet.py --run "$(or $(RUN),signoff run in build/signoff)"

clean:
	rm -rf build
