# pulsedoubler

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
LOOP_RUN = build/signoff/pll.sim.loop/spec/loop/$(CORNER)

.PHONY: lock test unit signoff pending bench-%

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

# one block bench at one corner, e.g. make bench-vco CORNER=slow
bench-%:
	$(SIGNOFF) sim signoff/pll.toml $* --corner $(CORNER)
