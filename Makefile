SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dinqa_bitcell dinqa_precharge dinqa_rowdriver dinqa_cdac dinqa_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

W ?= 0xA5C3
X ?= 0x0FF0
CORNER ?= tt
VDD ?=
T ?=

.PHONY: all test unit signoff mac sweep decks budget model column datasheet clean

all: $(NETLISTS) build/dinqa_ctrl.spice build/dinqa_cdac_loads.spice

# leaf schematics
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.xschem.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.xschem.spice > $@

# control logic
build/dinqa_ctrl.v: rtl/dinqa_ctrl.sv $(wildcard synth/*)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -s synth/dinqa_ctrl.ys

build/dinqa_ctrl.spice: build/dinqa_ctrl.v dinqa/gates.py
	$(PYTHON) -m dinqa.gates $< -o $@

# drawn column, its LVS schematic and its extraction
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_LEAVES := $(addprefix build/xschem/,dinqa_bitcell.spice dinqa_rowdriver.spice dinqa_precharge.spice)

build/layout/dinqa_column.gds: layout/dinqa_column.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/dinqa_column.log 2>&1
	@test -s $@

build/lvs/dinqa_column.spice: spice/dinqa_column.spice $(COLUMN_LEAVES)
	@mkdir -p build/lvs
	cat $(COLUMN_LEAVES) $< > $@

build/extracted/dinqa_column.spice: build/layout/dinqa_column.gds build/lvs/dinqa_column.spice signoff/column.toml
	signoff extract signoff/column.toml dinqa_column

# the DAC line's wiring, split from CL's extracted capacitance
build/dinqa_cdac_loads.spice: build/extracted/dinqa_column.spice dinqa/loads.py
	$(PYTHON) -m dinqa.loads $< -o $@

# the sweep deck is generated and committed
decks:
	for plan in sweep writes; do $(PYTHON) -m dinqa.stimulus $$plan > benches/$$plan.sp; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/column.toml
	signoff run signoff/dinqa.toml

test: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in signoff/column.toml signoff/dinqa.toml; do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; exit $$status

mac: all
	$(PYTHON) -m dinqa.run mac --weights '$(W)' --activations '$(X)' --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(T)'

sweep: all
	$(PYTHON) -m dinqa.run sweep --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(T)'

column: all
	signoff run signoff/column.toml
	$(PYTHON) -m dinqa.loads build/extracted/dinqa_column.spice --report build/signoff/column/report.json

budget model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 2

clean:
	rm -rf build
