# fanmash build and benches

PYTHON ?= python3
CORNER ?= tt
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = fanmash_ota fanmash_tgate fanmash_comparator fanmash_dac fanmash_vtoi \
	fanmash_vco fanmash_bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists test signoff bench clean

all: netlists

# Python packages that the benches and tests import
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# netlist a leaf schematic as a subcircuit, keeping junction areas
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps netlists
	signoff run signoff/fanmash.toml

# one bench at one corner while designing: make bench BENCH=dc_pos CORNER=ss_cold
bench: deps netlists
	signoff sim signoff/fanmash.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
