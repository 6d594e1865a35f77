# sdm macro build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias vcmgen int1_core int2_core int_sw comparator clkgen lvlup lvldn
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlist budget unit test signoff dc sine crossings clean

all: netlist

# xschem leaf netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# noise budget
budget:
	$(PYTHON) -m model.budget

unit:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration, then the open items
signoff: netlist
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: netlist unit signoff

# DC conversion at the typical corner
dc: netlist
	signoff sim signoff/sdm.toml dc --corner tt --samples 0

# one period of a 4 kHz sine at -3 dBFS, 1024 cycles
sine: netlist
	signoff sim benches/long.toml sine --corner $(or $(CORNER),tt) --samples 0

# shortest bench of each cell at the crossings of the ranges, outside CI
crossings: netlist
	$(PYTHON) benches/crossings.py $(CROSSINGS_ARGS)

clean:
	rm -rf build
