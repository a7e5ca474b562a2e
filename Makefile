# pulsedoubler

SIGNOFF ?= signoff
CORNER ?= tt
VENV = build/venv
PYTHON = $(VENV)/bin/python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Benches call python3 from PATH, so every target runs with the environment's bin first.
WITH_VENV = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
LOOP_RUN = build/signoff/pll.sim.loop/spec/loop/$(CORNER)
CROSSINGS = ss_cold ff_hot_low ss_rc_fast ff_rc_slow
CROSSING_BENCHES = bank range div2 div16 pfd_cp bias_refbuf

.PHONY: lock test unit signoff venv pending bench-% estimates tail-margin crossings cpu-reference

# typical lock on transistors, with its figures and plot
lock: venv
	$(WITH_VENV) $(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/lock_transient.png

# measurement tests, the two kit rules on the drawn bank, then the whole sign-off
test: unit layout-rules signoff

unit: venv
	$(WITH_VENV) $(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run to its end
signoff: venv extracted
	status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  $(WITH_VENV) $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# python environment with pinned packages, made on first use
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pending:
	@cat signoff/pending

# the reference job that CPU figures are counted in, as many copies at once as there are cores
cpu-reference: venv
	$(PYTHON) scripts/cpu_units.py reference build/cpu-reference

# one bench at one corner, e.g. make bench-range CORNER=slow
bench-%: venv
	$(WITH_VENV) $(SIGNOFF) sim signoff/pll.toml $* --corner $(CORNER)

# jitter budget and reference spur at tt and fast, where no row reads them
estimates: venv
	$(WITH_VENV) BLOCKS_ESTIMATES=all $(SIGNOFF) sim signoff/pll.toml blocks --corner tt,fast --out build/estimates

# range and doubler margins with 15 fF more on the tail route, e.g. make tail-margin CORNER=slow
tail-margin: venv
	$(WITH_VENV) DBL_TAIL_EXTRA=15f $(SIGNOFF) sim signoff/pll.toml range --corner $(CORNER) --out build/tail-margin

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
# Every run goes on after a failure, and the target fails at the end if any run failed.
crossings: venv extracted
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    $(WITH_VENV) $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep '^row ' build/crossings/$$bench.$$corner.log || true; \
	  done; \
	  echo "crossings: drawn bank at $$corner"; \
	  $(WITH_VENV) $(SIGNOFF) sim benches/crossings_bank.toml bank --corner $$corner --out build/crossings/bank_drawn.$$corner \
	    > build/crossings/bank_drawn.$$corner.log 2>&1 || status=1; \
	  grep '^row ' build/crossings/bank_drawn.$$corner.log || true; \
	done; \
	exit $$status

# drawn vco_bank: Magic drawing, resistor implants, trunk resistance and the schematic for LVS
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),/opt/eda/bin/python3)
.PHONY: layout
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "layout: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE"; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/vco_bank_magic.gds build/layout/vco_bank.gds build/layout/vco_bank_trunk.spice build/layout/vco_bank.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/draw_vco_bank.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/finish_gds.py build/layout/vco_bank_magic.gds build/layout/vco_bank.gds
	test -s build/layout/vco_bank_trunk.spice
	grep -v '^cw_' blocks/vco_bank.spice > build/layout/vco_bank.spice

# the kit's rules TM2.bR and LU.b on the drawn bank, read as their texts state them; the kit's
# KLayout deck, which the sign-off's DRC runs, does not flag them (layout/check_rules.py)
.PHONY: layout-rules
layout-rules: layout
	$(KLAYOUT_PYTHON) layout/check_rules.py build/layout/vco_bank.gds vco_bank

# the drawn bank as Magic extracts it, each device's parallel fingers merged into one instance
MERGED = build/layout/vco_bank_merged.spice
EXTRACT = $(SIGNOFF) extract layout/extract.toml vco_bank
MERGE = python3 layout/merge_fingers.py vco_bank build/extracted/vco_bank.spice \
	build/layout/vco_bank.spice $(MERGED)

.PHONY: extracted extracted-if-matched

extracted: layout
	rm -f $(MERGED) build/extracted/vco_bank.spice
	$(EXTRACT)
	$(MERGE)

# Signoff refuses to extract a layout that fails LVS. For a layout fault's build this target then
# passes without a merged netlist, so the fault shows in drc or lvs rather than as a failed build.
# A failed drawing or merge still fails it.
extracted-if-matched: layout
	rm -f $(MERGED) build/extracted/vco_bank.spice
	if $(EXTRACT); then $(MERGE); else echo "extracted: layout refused, no merged netlist"; fi
