PYTHON ?= build/venv/bin/python
JOBS ?= $(shell nproc)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNERS = tt ss

# Routed block, run by ORFS in build/block on the platform written to build/platform
BLOCK = regbank16
BLOCK_WORK = build/block
BLOCK_PLATFORM = build/platform/gorse
BLOCK_RESULTS = $(BLOCK_WORK)/results/gorse/$(BLOCK)/base
ORFS = $(MAKE) -j1 --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK)
block_step = RESULTS_DIR=$(CURDIR)/$(BLOCK_RESULTS) openroad -exit -no_init -no_splash -threads 1 $(BLOCK_PLATFORM)/$(1).tcl

# Each timed stage writes its name, user, system and wall seconds into build/stages/
time_stage = mkdir -p build/stages && /usr/bin/time -o build/stages/$(1).txt -f "$(1) %U %S %e"

# A recipe that fails leaves no target behind, so that the next run does not take it as built
.DELETE_ON_ERROR:

.PHONY: all venv gds lef characterise update review test unit-tests library characterisation signoff pending stages clean \
	block block-slack block-platform block-flow block-tracks block-sim block-picture block-timing

all: lef characterise block-flow

# Python packages, in a virtual environment that also sees the system's klayout
VENV = build/venv/.installed

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv --system-site-packages build/venv
	build/venv/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir \
		"klayout>=0.30" "pytest>=8" "liberty-parser>=0.0.29"
	touch $@

# Cell lists and the site, from the generators
ifeq ($(filter clean venv,$(MAKECMDGOALS)),)
include build/cells.mk
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit, found "$(PDK_ROOT)")
endif
endif

build/cells.mk: $(VENV) $(wildcard gorse/cells/*.py) gorse/template.py gorse/makevars.py
	mkdir -p build
	$(PYTHON) -m gorse.makevars > $@.partial
	mv $@.partial $@

# GDS is rebuilt only when a generator changes, so that a stage running beside another never sees it rewritten
GDS = build/gds/.built

gds: $(GDS)

$(GDS): build/cells.mk $(shell find gorse -name '*.py')
	$(PYTHON) -m gorse.build --out build/gds $(CELLS)
	touch $@

lef: build/lef/gorse.lef

build/lef/gorse.lef: $(GDS) lef/write.tcl $(wildcard cells/*/*.spice)
	rm -rf build/lef
	$(PYTHON) -m gorse.abstracts --kit $(MAGICRC) --magic-copies build/lef/gds
	GORSE_CELLS="$(CELLS)" GORSE_SITE="$(SITE)" GORSE_LEF=build/lef/gorse.lef GORSE_METAL2_PINS="$(METAL2_PINS)" \
		GORSE_GDS=build/lef/gds magic -dnull -noconsole -rcfile $(MAGICRC) lef/write.tcl > build/lef/magic.log 2>&1 \
		|| { tail -20 build/lef/magic.log; exit 1; }
	$(PYTHON) -m gorse.abstracts build/lef/gorse.lef --magic-log build/lef/magic.log

# Characterisation runs on the netlists that sign-off extracts, then Liberty and Verilog delays follow
characterise: gds
	signoff extract signoff/gorse.toml $(LOGIC)
	for corner in $(CORNERS); do \
		$(PYTHON) -m gorse.characterise --corner $$corner --cells $(LOGIC) --jobs $(JOBS) --out build/characterise || exit 1; \
		$(PYTHON) -m gorse.characterise.liberty --corner $$corner --cells $(CELLS) || exit 1; \
	done
	$(PYTHON) -m gorse.characterise.specify --lib build/lib/gorse_tt.lib $(CELLS)

# Committed views change only through make update, so that sign-off's rebuilt check can catch a stale one
update: lef characterise
	cp build/lef/gorse.lef lef/gorse.lef
	mkdir -p lib && cp $(foreach corner,$(CORNERS),build/lib/gorse_$(corner).lib) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# The bank's flow reads the committed Liberty, so that it can run beside characterisation on the second core.
# Its slack is then taken from the Liberty just built.
test: library
	$(MAKE) --no-print-directory -j2 characterisation block
	$(MAKE) -j1 --no-print-directory block-slack unit-tests signoff pending stages

library:
	$(call time_stage,library) $(MAKE) -j1 --no-print-directory gds lef

characterisation:
	$(call time_stage,characterisation) $(MAKE) -j1 --no-print-directory characterise

block:
	$(call time_stage,block) $(MAKE) -j1 --no-print-directory block-flow block-tracks block-sim block-picture

block-slack:
	$(call time_stage,block-slack) $(MAKE) -j1 --no-print-directory block-timing

unit-tests:
	$(call time_stage,unit-tests) $(PYTHON) -m pytest -q tests
	$(PYTHON) -m gorse.stackup

signoff:
	$(call time_stage,signoff) signoff run signoff/gorse.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

stages:
	@$(PYTHON) -m gorse.stages build/stages --expect unit-tests library characterisation block block-slack signoff

clean:
	rm -rf build

# The platform holds expanded paths to the kit, ORFS and build/
block-platform:
	test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts, found \"$(FLOW_HOME)\""; exit 1; }
	mkdir -p $(BLOCK_PLATFORM)
	$(PYTHON) -m gorse.block.platform > $(BLOCK_PLATFORM).sed
	for file in config.mk make_tracks.tcl pdn.tcl setRC.tcl tapcell.tcl resize.tcl cts.tcl; do \
		{ echo "# Generated by make block-platform from block/platform/$$file. Do not edit."; \
		  sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' -e 's|@FLOW_HOME@|$(FLOW_HOME)|g' \
		      -e 's|@GORSE@|$(CURDIR)|g' -e 's|@CELLS@|$(CELLS)|g' -f $(BLOCK_PLATFORM).sed block/platform/$$file; \
		} > $(BLOCK_PLATFORM)/$$file || exit 1; \
	done
	grep -Hn '@[A-Z0-9_]*@' $(BLOCK_PLATFORM)/*; test $$? -eq 1 || { echo "$(BLOCK_PLATFORM): placeholders left unfilled"; exit 1; }

# Every run starts from the netlist, so that the stage's time is a whole flow.
# ORFS runs its steps one by one, because two of them are replaced by our own.
block-flow: block-platform build/lef/gorse.lef $(GDS)
	rm -rf $(foreach folder,logs objects reports results,$(BLOCK_WORK)/$(folder)/gorse/$(BLOCK))
	mkdir -p $(BLOCK_WORK)
	{ $(ORFS) synth do-floorplan \
	  && RESULTS_DIR=$(CURDIR)/$(BLOCK_RESULTS) openroad -exit -no_init -no_splash -threads 1 block/$(BLOCK)/place.tcl \
	  && $(ORFS) do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp \
	  && $(call block_step,resize) \
	  && $(ORFS) do-3_5_place_dp do-3_place do-3_place.sdc \
	  && $(call block_step,cts) \
	  && $(ORFS) do-4_cts do-route do-finish do-gds; \
	} > $(BLOCK_WORK)/$(BLOCK).log 2>&1 || { tail -40 $(BLOCK_WORK)/$(BLOCK).log; exit 1; }
	for view in odb def gds v spef; do test -s $(BLOCK_RESULTS)/6_final.$$view || exit 1; done

# Gate-level run of the bank's netlist in the cells' Verilog models
block-sim:
	mkdir -p $(BLOCK_WORK)/sim
	iverilog -g2012 -gspecify -o $(BLOCK_WORK)/sim/$(BLOCK) block/$(BLOCK)/$(BLOCK)_tb.v block/$(BLOCK)/$(BLOCK).v \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	vvp -n $(BLOCK_WORK)/sim/$(BLOCK) > $(BLOCK_WORK)/sim/$(BLOCK).log
	cat $(BLOCK_WORK)/sim/$(BLOCK).log
	grep -q '^PASS' $(BLOCK_WORK)/sim/$(BLOCK).log

# Picture of the routed bank with its branches marked
block-picture:
	$(PYTHON) block/picture.py $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def build/lef/gorse.lef \
		$(BLOCK_WORK)/$(BLOCK).png

block-tracks:
	$(PYTHON) -m gorse.block.tracks $(BLOCK_RESULTS)/6_final.def build/lef/gorse.lef

block-timing:
	@for corner in $(CORNERS); do \
		BLOCK=$(BLOCK) CORNER=$$corner RESULTS=$(BLOCK_RESULTS) sta -no_init -no_splash -exit block/sta.tcl || exit 1; \
	done

# Review benches, not part of make test
review:
	signoff extract signoff/gorse.toml gorse_inv_1
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in strike_inv_1 hold_inv_1; do \
		PDK=ihp-sg13g2 ngspice -b ../../benches/review/$$deck.sp > $$deck.out 2>&1 || exit 1; \
		grep -E '^(width_ps|restoring_ma) = ' $$deck.out || { tail $$deck.out; exit 1; }; \
	done
