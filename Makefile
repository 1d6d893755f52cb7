PYTHON ?= python3
JOBS ?= $(shell nproc)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell $(PYTHON) -c 'from gorse.cells import CELLS; print(*CELLS)')
SITE := $(shell $(PYTHON) -c 'from gorse import template as t; print(t.SITE_NAME, t.SITE_WIDTH, t.ROW_HEIGHT)')

# Each timed stage writes its name, user, system and wall seconds into build/stages/
time_stage = mkdir -p build/stages && /usr/bin/time -o build/stages/$(1).txt -f "$(1) %U %S %e"

.PHONY: all gds lef update review test unit-tests library signoff pending stages clean

all: lef

gds:
	$(PYTHON) -m gorse.build --out build/gds $(CELLS)

lef: gds
	mkdir -p build/lef
	GORSE_CELLS="$(CELLS)" GORSE_SITE="$(SITE)" GORSE_LEF=build/lef/gorse.lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) lef/write.tcl > build/lef/magic.log 2>&1 \
		|| { tail -20 build/lef/magic.log; exit 1; }
	test -s build/lef/gorse.lef

# Committed views are refreshed by hand, so that sign-off's rebuilt check can catch a stale one.
update: lef
	cp build/lef/gorse.lef lef/gorse.lef

test: unit-tests library signoff pending stages

unit-tests:
	$(call time_stage,unit-tests) $(PYTHON) -m pytest -q tests
	$(PYTHON) -m gorse.stackup

library:
	$(call time_stage,library) $(MAKE) --no-print-directory all

signoff:
	$(call time_stage,signoff) signoff run signoff/gorse.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

stages:
	@$(PYTHON) -m gorse.stages build/stages --expect unit-tests library signoff

clean:
	rm -rf build

# Review benches, run by hand: make review
review:
	signoff extract signoff/gorse.toml gorse_inv_1
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in strike_inv_1 hold_inv_1; do \
		PDK=ihp-sg13g2 ngspice -b ../../benches/review/$$deck.sp > $$deck.out 2>&1 || exit 1; \
		grep -E '^(width_ps|restoring_ma) = ' $$deck.out || { tail $$deck.out; exit 1; }; \
	done
