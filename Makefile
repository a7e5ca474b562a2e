# pulsedoubler

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
LOOP_RUN = build/signoff/pll.sim.loop/spec/loop/$(CORNER)
CROSSINGS = ss_cold ff_hot_low ss_rc_fast ff_rc_slow
CROSSING_BENCHES = bank range div2 div16 pfd_cp bias_refbuf

.PHONY: lock test unit signoff pending bench-% estimates tail-margin crossings cpu-reference

# typical lock on transistors, with its figures and plot
lock:
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/lock_transient.png

# measurement tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/pll.toml

pending:
	@cat signoff/pending

# the reference job that CPU figures are counted in, as many copies at once as there are cores
cpu-reference:
	$(PYTHON) scripts/cpu_units.py reference build/cpu-reference

# one bench at one corner, e.g. make bench-range CORNER=slow
bench-%:
	$(SIGNOFF) sim signoff/pll.toml $* --corner $(CORNER)

# jitter budget and reference spur at tt and fast, where no row reads them
estimates:
	BLOCKS_ESTIMATES=all $(SIGNOFF) sim signoff/pll.toml blocks --corner tt,fast --out build/estimates

# range and doubler margins with 15 fF more on the tail route, e.g. make tail-margin CORNER=slow
tail-margin:
	DBL_TAIL_EXTRA=15f $(SIGNOFF) sim signoff/pll.toml range --corner $(CORNER) --out build/tail-margin

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
# Every run goes on after a failure, and the target fails at the end if any run failed.
crossings:
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep '^row ' build/crossings/$$bench.$$corner.log || true; \
	  done; \
	done; \
	exit $$status

# drawn vco_bank: Magic drawing, resistor implants, trunk resistance and the schematic for LVS
.PHONY: layout
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE (a Python with klayout) is not set"; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/vco_bank_magic.gds build/layout/vco_bank.gds build/layout/vco_bank_trunk.spice build/layout/vco_bank.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/draw_vco_bank.tcl < /dev/null
	$(PYTHON_EXE) layout/finish_gds.py build/layout/vco_bank_magic.gds build/layout/vco_bank.gds
	test -s build/layout/vco_bank_trunk.spice
	grep -v '^cw_' blocks/vco_bank.spice > build/layout/vco_bank.spice
