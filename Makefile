PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/primitives.toml signoff/amplifier_parts.toml signoff/amplifier.toml

.PHONY: all check rings draws netlists amplifier-netlist subcells lookup sizing stitched pictures clean
JOBS ?= 2

# BUILD: every netlist, layout and report from source
# Old netlists and GDS are removed first, because signoff's rebuilt check fails on a built netlist of a cell that is gone.
all: $(VENV)/.installed
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -rf build/netlists build/gds build/lookup build/design
	mkdir -p build/reference
	REFERENCE_DIR=build/reference magic -dnull -noconsole -rcfile $(MAGICRC) scripts/kit_reference.tcl \
		> build/reference/magic.log 2>&1 || { tail -20 build/reference/magic.log; exit 1; }
	$(PY) -m saktile.build --out build --reference build/reference
	$(PY) -m saktile.sizing.sweep --out build/lookup --runs build/lookup/runs --jobs $(JOBS)
	$(PY) -m saktile.sizing --out build/design/amplifier.toml --report build/report/sizing.rst
	$(MAKE) --no-print-directory stitched

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	touch $@

# regenerates the committed netlists after a change of the generators
netlists: $(VENV)/.installed
	$(PY) -m saktile.build --out build --update-netlists netlists

# the amplifier's netlist alone, which the faults that patch its circuit rebuild
amplifier-netlist: $(VENV)/.installed
	$(PY) -m saktile.build --out build --update-netlists netlists amplifier

# the five sub-cells alone, which the faults that patch a family rebuild
subcells: $(VENV)/.installed
	$(PY) -m saktile.build --out build stage1 cmfb1 stage2_half cmfb2 bias

# OPERATING-POINT TABLES and the sizing that reads them; both renew committed files
lookup: $(VENV)/.installed
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PY) -m saktile.sizing.sweep --out data/lookup --runs build/lookup/runs --jobs $(JOBS)

sizing: $(VENV)/.installed
	$(PY) -m saktile.sizing --out design/amplifier.toml --report build/report/sizing.rst

# STITCHED NETLISTS: the amplifier with its five sub-cells extracted, capacitance only (c), signoff's RC (rc) and
# the project's RC view (view); a bench runs on one with -D netlist=build/stitched/amplifier_view.spice
SUBCELLS := stage1 cmfb1 stage2_half cmfb2 bias
comma := ,
empty :=
space := $(empty) $(empty)
stitched: $(VENV)/.installed
	rm -rf build/stitched
	mkdir -p build/stitched
	for form in c rc; do \
		signoff extract signoff/amplifier_parts.toml -D parasitics=$$form -j $(JOBS) --out build/stitched/logs_$$form \
			--to build/stitched/$$form $(SUBCELLS) > build/stitched/extract_$$form.log 2>&1 \
			|| { tail -20 build/stitched/extract_$$form.log; exit 1; }; \
	done
	$(PY) -m saktile.view --out build/stitched/view --jobs $(JOBS)
	for form in c rc view; do \
		$(PY) -m saktile.stitch --schematic netlists/amplifier.spice --extracted build/stitched/$$form \
			--cells $(subst $(space),$(comma),$(SUBCELLS)) --out build/stitched/amplifier_$$form.spice || exit 1; \
	done

# PICTURES of the sub-cells for the design notes, drawn from the built GDS; they renew committed files
pictures: $(VENV)/.installed
	$(PY) scripts/draw_pictures.py stage1 cmfb1 stage2_half cmfb2 bias

# RING AND DUMMY CHECK of every matched group in the built GDS
rings:
	$(PY) -m saktile.checks.rings build/gds build/report/circuits.json

# DRAWN DESIGNS: two seeds' random choices that the sizing accepts, each built and its sub-cells signed off alone
draws: $(VENV)/.installed
	$(PY) scripts/draw_designs.py 1 2 --out build/draws

# TESTS AND SIGN-OFF; the last line of each signoff run is its verdict
check: all
	@status=0; start=$$(date +%s); \
	$(PY) -m pytest -q -rxX -p no:cacheprovider || status=1; \
	echo "time: pytest $$(( $$(date +%s) - start )) s"; \
	echo "== ring and dummy check"; \
	$(MAKE) --no-print-directory rings || status=1; \
	echo "== designs drawn by seed"; start=$$(date +%s); \
	$(MAKE) --no-print-directory draws || status=1; \
	echo "time: draws $$(( $$(date +%s) - start )) s"; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "time: signoff run $$config $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "== the offset row over its samples on the stitched view (the schematic's is in signoff run amplifier)"; \
	start=$$(date +%s); \
	signoff sim signoff/amplifier.toml offset -D netlist=build/stitched/amplifier_view.spice --corner tt \
		--samples 30 -j $(JOBS) --out build/signoff/offset_view || status=1; \
	echo "time: offset on the stitched view $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
