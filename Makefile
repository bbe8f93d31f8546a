CONFIG := signoff/squent.toml
BENCH ?= pattern
CORNER ?= tt
PYTHON ?= python3

GENERATED := circuit/sq_array.sp circuit/sq_array_wires.sp circuit/sq_port.sp circuit/sq_dpram32x8.sp \
             benches/pattern.sp benches/pattern_table.txt benches/standby.sp benches/zscore.sp

.PHONY: all setup netlists lock test pattern bench check signoff pending clean

all: netlists

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# NETLISTS
netlists:
	$(PYTHON) scripts/netlist.py circuit
	$(PYTHON) scripts/pattern.py
	$(PYTHON) scripts/zscore_deck.py
	git diff --exit-code -- $(GENERATED)

lock:
	signoff lock

# OWN TESTS
test:
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
pattern: setup
	signoff sim $(CONFIG) pattern --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHOLE CHECK
signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: setup netlists test
	signoff run $(CONFIG); status=$$?; echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec .pytest_cache tests/__pycache__
