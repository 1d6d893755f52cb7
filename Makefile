PYTHON ?= python3
JOBS ?= $(shell nproc)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell $(PYTHON) -c 'from gorse.cells import CELLS; print(*CELLS)')
LOGIC := $(shell $(PYTHON) -c 'from gorse.cells import CELLS; from gorse.characterise.cells import CELLS as L; print(*[c for c in CELLS if not L[c].physical])')
SITE := $(shell $(PYTHON) -c 'from gorse import template as t; print(t.SITE_NAME, t.SITE_WIDTH, t.ROW_HEIGHT)')
CORNERS = tt ss

# Each timed stage writes its name, user, system and wall seconds into build/stages/
time_stage = mkdir -p build/stages && /usr/bin/time -o build/stages/$(1).txt -f "$(1) %U %S %e"

.PHONY: all gds lef characterise update review test unit-tests library characterisation signoff pending stages clean

all: lef characterise

gds:
	$(PYTHON) -m gorse.build --out build/gds $(CELLS)

lef: gds
	mkdir -p build/lef
	GORSE_CELLS="$(CELLS)" GORSE_SITE="$(SITE)" GORSE_LEF=build/lef/gorse.lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) lef/write.tcl > build/lef/magic.log 2>&1 \
		|| { tail -20 build/lef/magic.log; exit 1; }
	test -s build/lef/gorse.lef

# Characterisation runs on the netlists that sign-off extracts, then Liberty and Verilog delays follow
characterise: gds
	signoff extract signoff/gorse.toml $(LOGIC)
	for corner in $(CORNERS); do \
		$(PYTHON) -m gorse.characterise --corner $$corner --cells $(LOGIC) --jobs $(JOBS) --out build/characterise || exit 1; \
		$(PYTHON) -m gorse.characterise.liberty --corner $$corner --cells $(CELLS) || exit 1; \
	done
	$(PYTHON) -m gorse.characterise.specify --lib build/lib/gorse_tt.lib $(CELLS)

# Committed views are refreshed by hand, so that sign-off's rebuilt check can catch a stale one
update: all
	cp build/lef/gorse.lef lef/gorse.lef
	mkdir -p lib && cp $(foreach corner,$(CORNERS),build/lib/gorse_$(corner).lib) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

test: library characterisation unit-tests signoff pending stages

library:
	$(call time_stage,library) $(MAKE) --no-print-directory gds lef

characterisation:
	$(call time_stage,characterisation) $(MAKE) --no-print-directory characterise

unit-tests:
	$(call time_stage,unit-tests) $(PYTHON) -m pytest -q tests
	$(PYTHON) -m gorse.stackup

signoff:
	$(call time_stage,signoff) signoff run signoff/gorse.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

stages:
	@$(PYTHON) -m gorse.stages build/stages --expect unit-tests library characterisation signoff

clean:
	rm -rf build

# Review benches, run by hand
review:
	signoff extract signoff/gorse.toml gorse_inv_1
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in strike_inv_1 hold_inv_1; do \
		PDK=ihp-sg13g2 ngspice -b ../../benches/review/$$deck.sp > $$deck.out 2>&1 || exit 1; \
		grep -E '^(width_ps|restoring_ma) = ' $$deck.out || { tail $$deck.out; exit 1; }; \
	done
