SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dinqa_bitcell dinqa_precharge dinqa_rowdriver dinqa_dacdriver dinqa_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

W ?= 0xA5C3
X ?= 0x0FF0
CORNER ?= tt
VDD ?=
T ?=

.PHONY: all test unit signoff main-job mac sweep logic decks budget model column dac datasheet review crossings closed_latch flow clean

DRAWN := dinqa_column dinqa_cdac

all: $(NETLISTS) build/dinqa_ctrl.spice build/routed/done $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/lvs/%.spice) $(DRAWN:%=build/extracted/%.spice)

# leaf schematics
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.xschem.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.xschem.spice > $@

# control logic
build/dinqa_ctrl.v build/dinqa_ctrl.json &: rtl/dinqa_ctrl.sv $(wildcard synth/*)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -s synth/dinqa_ctrl.ys

build/dinqa_ctrl.spice: build/dinqa_ctrl.json dinqa/gates.py
	$(PYTHON) -m dinqa.gates $< -o $@

# The logic through the kit's stock OpenROAD flow, in build/flow. Every bench of the whole
# circuit simulates what it routes, with each net's extracted wiring at the corner's RC setting.
FLOW_RESULT := build/flow/results/sky130hd/dinqa_ctrl/base/6_final.v
ROUTED_CONFIGS := signoff/dinqa.limits.toml benches/crossings.toml
CORES := $(shell nproc)

$(FLOW_RESULT): build/dinqa_ctrl.v $(wildcard flow/*) dinqa/flow.py
	$(PYTHON) -m dinqa.flow --out build/flow --cores $(CORES) > build/flow.log || { cat build/flow.log; exit 1; }

build/routed/done: $(FLOW_RESULT) build/dinqa_ctrl.json dinqa/routed.py dinqa/gates.py $(ROUTED_CONFIGS)
	rm -rf build/routed
	$(PYTHON) -m dinqa.routed build/flow $(ROUTED_CONFIGS) --synthesised build/dinqa_ctrl.json --out build/routed
	touch $@

flow: $(FLOW_RESULT)
	$(PYTHON) -m dinqa.flow --out build/flow --reports-only

# drawn blocks, their LVS schematics and their extractions
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
leaves_dinqa_column := $(addprefix build/xschem/,dinqa_bitcell.spice dinqa_rowdriver.spice dinqa_precharge.spice)
leaves_dinqa_cdac := $(addprefix build/xschem/,dinqa_dacdriver.spice dinqa_precharge.spice)
config_dinqa_column := column
config_dinqa_cdac := dac

build/layout/%.gds: layout/%.tcl layout/dinqa_rows.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@

.SECONDEXPANSION:
build/lvs/%.spice: spice/%.spice $$(leaves_$$*)
	@mkdir -p build/lvs
	cat $(leaves_$*) $< > $@

build/extracted/%.spice: build/layout/%.gds build/lvs/%.spice signoff/$$(config_$$*).toml
	signoff extract signoff/$(config_$*).toml $*

# the sweep deck is generated and committed
decks:
	for plan in sweep writes model_low model_high closed_latch breakdown column; do $(PYTHON) -m dinqa.stimulus $$plan > benches/$$plan.sp; done
	$(PYTHON) -m dinqa.levels deck > benches/dac_levels.sp
	$(PYTHON) -m dinqa.levels linearity > benches/dac_linearity.sp
	$(PYTHON) -m dinqa.levels conversion > benches/dac.sp

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each whole and with its own verdict. The whole circuit's
# sweeps are the long pole, so it gets every core and the drawn blocks two each. Half as many
# runs again as cores made CI no shorter, since its runs queue in the order of its rows.
CONFIGS := column dac dinqa
cores_column := 2
cores_dac := 2
cores_dinqa := $(CORES)

signoff: all
	$(MAKE) --no-print-directory -k -j 3 --output-sync=target $(CONFIGS:%=verdict-%)

# signoff's own makes (the flow, the faults' builds) must not join this make's job server
verdict-%: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml -j $(cores_$*)

# the README's main job, once for real: the defaults' count, and a bad argument refused
main-job: all
	@mkdir -p build/test
	$(MAKE) --no-print-directory mac > build/test/mac.log 2>&1; status=$$?; cat build/test/mac.log; \
	count=$$($(PYTHON) -c 'print(bin($(W) & $(X)).count("1"))'); \
	grep -qx "true count     $$count" build/test/mac.log && grep -qx "decoded count  $$count" build/test/mac.log \
	  && test $$status -eq 0 || { echo "main job: make mac did not decode count $$count"; exit 1; }
	$(PYTHON) -m dinqa.run mac --corner nokit; status=$$?; \
	test $$status -eq 2 || { echo "main job: an unknown corner gave exit status $$status, not 2"; exit 1; }
	@echo "main job: make mac decodes its count, and a bad argument stops with exit status 2"

test: all
	$(PYTHON) -m pytest -q tests
	status=0; \
	$(MAKE) --no-print-directory -k -j 4 --output-sync=target $(CONFIGS:%=verdict-%) main-job || status=1; \
	echo "run time by bench:"; $(PYTHON) -m dinqa.cputime $(CONFIGS:%=build/signoff/%) || status=1; \
	echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; exit $$status

mac: all
	$(PYTHON) -m dinqa.run mac --weights '$(W)' --activations '$(X)' --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(T)'

sweep: all
	$(PYTHON) -m dinqa.run sweep --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(T)'

logic:
	$(PYTHON) -m dinqa.logic --out build/logic

dac: all
	signoff run signoff/dac.toml
	$(PYTHON) -m dinqa.replica build/extracted/dinqa_column.spice build/extracted/dinqa_cdac.spice

column: all
	signoff run signoff/column.toml
	$(PYTHON) -m dinqa.replica build/extracted/dinqa_column.spice --report build/signoff/column/report.json

# review and crossing runs, outside CI
# Each run is a log file, so make reruns only what a changed deck or netlist touches.
# make -j 2 runs two at once, one core each.
REVIEW_OUT ?= build/review
CROSSINGS_OUT ?= build/crossings
SIMULATE := signoff sim benches/crossings.toml
LEVELS := --at level=0.03125,0.5,0.96875
ANALOG := $(NETLISTS) build/extracted/dinqa_column.spice build/extracted/dinqa_cdac.spice
WHOLE := $(ANALOG) build/routed/done spice/dinqa_top.spice

corner_ss := --corner ss
corner_ff := --corner ff
corner_ss_hot := --corner ss --at vdd=1.62 --at temp=125
corner_ff_low_supply := --corner ff --at vdd=1.62 --at temp=125
corner_fs_high_supply := --corner fs --at vdd=1.98 --at temp=-40
corner_sf_high_supply := --corner sf --at vdd=1.98 --at temp=-40
corner_ss_passives_low := --corner ss_passives_low --at vdd=1.62 --at temp=-40
corner_ff_passives_high := --corner ff_passives_high --at vdd=1.98 --at temp=125
REVIEW_CORNERS := ss ff
CROSSINGS := ss_hot ff_low_supply fs_high_supply sf_high_supply ss_passives_low ff_passives_high

REVIEW_LOGS := $(foreach corner,$(REVIEW_CORNERS),$(foreach bench,kickback comparator dac_levels,$(REVIEW_OUT)/$(bench)_$(corner).log))
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,bitcell comparator dac_levels dac sweep,$(CROSSINGS_OUT)/$(bench)_$(corner).log))

# a run's command goes beside its log; a run that fails still leaves its log for the table
define simulate
@mkdir -p $(@D)
@echo '$(SIMULATE) $(1) --out $(basename $@) -j 1' > $(basename $@).cmd
$(SIMULATE) $(1) --out $(basename $@) -j 1 > $@.part 2>&1; echo "exit status $$?" >> $@.part
@mv $@.part $@
endef

$(REVIEW_OUT)/kickback_%.log: benches/kickback.sp $(ANALOG)
	$(call simulate,kickback $(corner_$*) $(LEVELS))

$(REVIEW_OUT)/comparator_%.log: benches/comparator.sp $(ANALOG)
	$(call simulate,comparator $(corner_$*) --samples 0 $(LEVELS))

$(CROSSINGS_OUT)/comparator_%.log: benches/comparator.sp $(ANALOG)
	$(call simulate,comparator $(corner_$*) --samples 0 $(LEVELS))

$(REVIEW_OUT)/dac_levels_%.log: benches/dac_levels.sp dinqa/levels.py $(ANALOG)
	$(call simulate,dac_levels $(corner_$*))

$(CROSSINGS_OUT)/dac_%.log: benches/dac.sp dinqa/levels.py $(ANALOG)
	$(call simulate,dac $(corner_$*))

$(CROSSINGS_OUT)/dac_levels_%.log: benches/dac_levels.sp dinqa/levels.py $(ANALOG)
	$(call simulate,dac_levels $(corner_$*))

$(CROSSINGS_OUT)/bitcell_%.log: benches/bitcell.sp $(ANALOG)
	$(call simulate,bitcell $(corner_$*))

$(CROSSINGS_OUT)/sweep_%.log: benches/sweep.sp dinqa/measure.py $(WHOLE)
	$(call simulate,sweep $(corner_$*) --samples 0 --at fclk_mhz=50)

# closed-latch case at ff_passives_high, at the sweep's transient settings and at reltol=7e-4
CLOSED_LATCH_LOGS := $(CROSSINGS_OUT)/closed_latch_sweep_settings.log $(CROSSINGS_OUT)/closed_latch_reltol_7e-4.log
closed_latch_sweep_settings :=
closed_latch_reltol_7e-4 := --at relative_tolerance=7e-4

$(CROSSINGS_OUT)/closed_latch_%.log: benches/closed_latch.sp dinqa/measure.py $(WHOLE)
	$(call simulate,closed_latch $(corner_ff_passives_high) --samples 0 --at fclk_mhz=50 $(closed_latch_$*))

review: all $(REVIEW_LOGS)
	@$(PYTHON) -m dinqa.review review $(REVIEW_LOGS)

crossings: all $(CROSSING_LOGS)
	@$(PYTHON) -m dinqa.review crossings $(CROSSING_LOGS)

closed_latch: all $(CLOSED_LATCH_LOGS)
	@grep -h "^closed_latch " $(CLOSED_LATCH_LOGS)

# error and noise model, and the error budget
# make model runs the model bench at CORNER (two threads) and prints the comparison and the yield.
# make budget keeps one run for each corner and redoes only stale ones; make -j 5 budget runs
# them side by side on one thread each. The energy table reads the breakdown bench's run at tt.
MODEL_OUT ?= build/model
BREAKDOWN ?= build/breakdown/tt
MODEL_CORNERS := tt ss ff sf fs
MODEL_INPUTS := benches/model_low.sp benches/model_high.sp benches/column.sp benches/comparator.sp dinqa/model.py dinqa/measure.py dinqa/shares.py $(WHOLE)

model: all
	@$(PYTHON) -m dinqa.model check --corner '$(CORNER)'
	rm -rf $(MODEL_OUT)/$(CORNER)
	signoff sim signoff/dinqa.toml model --corner $(CORNER) --samples 0 -j 1 --out $(MODEL_OUT)/$(CORNER)
	$(PYTHON) -m dinqa.model report $(MODEL_OUT)/$(CORNER)

$(MODEL_OUT)/%/model.done: $(MODEL_INPUTS)
	rm -rf $(MODEL_OUT)/$*
	DINQA_MODEL_JOBS=1 signoff sim signoff/dinqa.toml model --corner $* --samples 0 -j 1 --out $(MODEL_OUT)/$*
	@test -s $(MODEL_OUT)/$*/spec/model/$*/model.json
	touch $@

$(BREAKDOWN)/breakdown.done: benches/breakdown.sp benches/breakdown_top.spice dinqa/measure.py $(WHOLE)
	rm -rf $(BREAKDOWN)
	signoff sim signoff/dinqa.toml breakdown --corner tt --samples 0 -j 1 --out $(BREAKDOWN)
	touch $@

budget: all $(MODEL_CORNERS:%=$(MODEL_OUT)/%/model.done) $(BREAKDOWN)/breakdown.done
	$(PYTHON) -m dinqa.model budget $(MODEL_CORNERS:%=$(MODEL_OUT)/%) --breakdown $(BREAKDOWN)

# the datasheet from finished runs, which it never starts; MODEL_RUNS=none leaves the model out and
# the datasheet says so
DATASHEET_RUNS ?= build/signoff/dinqa
COLUMN_RUN ?= build/signoff/column
BREAKDOWN_RUN ?= $(BREAKDOWN)
MODEL_RUNS ?= build/model

datasheet:
	$(PYTHON) -m dinqa.datasheet --signoff $(DATASHEET_RUNS) --column $(COLUMN_RUN) --breakdown $(BREAKDOWN_RUN) \
	  $(if $(filter none,$(MODEL_RUNS)),--no-model,--model $(MODEL_RUNS))

clean:
	rm -rf build
