# pintail-front build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

DRAWN := preamp fbbias shaper buffer injector por
GDS := $(patsubst %,build/gds/%.gds,$(DRAWN))
PEX := $(patsubst %,build/pex/%.spice,$(DRAWN))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout pictures pex crossings cosim ctl-bench ctl-reset ctl-flow venv check test clean model-params model-plots

all: netlist cosim venv pex
	signoff sim signoff/pintail.toml pulse --corner tt

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn core: GDS from the Magic scripts, with the pictures for the datasheet
layout: $(GDS) pictures

build/gds/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/gds build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }

# small pictures, committed
pictures: $(GDS)
	for cell in $(DRAWN); do klayout -zz -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/img/$$cell.png; done

# Magic's extraction through signoff, then high-po resistors back to res_high_po and fingers merged
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice pintail/pex.py $(VENV)/.installed
	signoff extract layout/extract.toml $*
	$(PYTHON) -m pintail.pex --merge build/extracted/$*.spice $@

# short benches at the crossings of the operating range, outside CI; results in build/crossings
crossings: netlist cosim pex
	crossings/run.sh

# the model's stored parameter set: the model bench at tt, then its plots
model-params: netlist cosim pex venv
	rm -rf build/model-params
	signoff sim signoff/pintail.toml model --corner tt --samples 0 --out build/model-params
	$(PYTHON) -m pintail.model_bench store build/model-params/spec/model/tt pintail/data/model_tt.json

model-plots: venv
	$(PYTHON) -m pintail.model --out doc/img

cosim: build/cosim/pintail_testctl.vvp

build/cosim/pintail_testctl.vvp: rtl/pintail_testctl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# controller benches in Icarus; each prints its figure as "name = number"
build/ctl/%.vvp: tests/cases/%.sv rtl/pintail_testctl.sv
	@mkdir -p build/ctl
	iverilog -g2012 -o $@ rtl/pintail_testctl.sv $<

ctl-bench: build/ctl/ctl_bench.vvp
	vvp -n $<

ctl-reset: build/ctl/ctl_reset.vvp
	vvp -n $<

# controller through the stock sky130hd flow; prints route and slack figures
ctl-flow:
	flow/run.sh

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

check: venv
	$(PYTHON) -m pytest -q tests

test: netlist cosim pex check
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

include doc/datasheet.mk
