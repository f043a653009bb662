PYTHON ?= python3
CONFIGS := pfd cp lf core krespur
DRAWN := pfd cp lf core

.PHONY: all tables divider layout folded unit test relock plots clean $(addprefix signoff-,$(CONFIGS))

all: tables divider

# tables/ holds the committed copy; signoff compares it with this fresh build
tables: build/tables/out/gmid_nmos.csv

build/tables/out/gmid_nmos.csv: tools/tables.py krespur/ngspice.py
	$(PYTHON) tools/tables.py --out build/tables/out --work build/tables

divider: build/divider/divider.so

layout:
	$(PYTHON) tools/draw.py --out build/layout

# magic's extraction with each cell's gate fingers folded back, the netlists that the benches simulate
folded: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) tools/fold.py build/extracted/$$cell.spice --cell $$cell --schematic cells/*.spice \
	    --out build/folded/$$cell.spice || exit 1; \
	done

build/divider/divider.so: rtl/divider.sv tools/build_divider.sh
	bash tools/build_divider.sh

unit: divider
	$(PYTHON) -m pytest -q tests

# every drawn block alone and the whole design side by side; the whole design ends last
test: all unit folded
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	signoff run signoff/$*.toml

relock: divider
	$(PYTHON) benches/relock.py --out doc/relock.md --work build/relock

# LOOP_RUN names a loop bench's run folder, e.g. build/signoff/krespur/spec/loop/tt/loop
plots:
	$(PYTHON) tools/plots.py --out doc/plots --work build/plots $(if $(LOOP_RUN),--loop-run $(LOOP_RUN)) \
	  $(if $(wildcard build/layout/core.gds),--layout build/layout/core.gds)

clean:
	rm -rf build
