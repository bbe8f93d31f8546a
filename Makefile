CONFIG := signoff/squent.toml
BENCH ?= pattern
CORNER ?= tt
PYTHON ?= python3

GENERATED := circuit/sq_array.sp circuit/sq_array_wires.sp circuit/sq_port.sp circuit/sq_dpram32x8.sp \
             benches/pattern.sp benches/pattern_table.txt benches/standby.sp \
             benches/zscore_window.sp benches/zscore_column.sp benches/zscore_offset.sp \
             benches/zscore_nominal.sp \
             benches/array.sp benches/write_column.sp benches/read_column.sp \
             benches/model_slice.sp benches/model_slice_table.txt benches/model_read.sp benches/model_read_table.txt

.PHONY: all setup netlists lock test pattern bench check signoff pending clean rules skew mismatch

all: netlists

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# NETLISTS
netlists:
	$(PYTHON) scripts/netlist.py circuit
	$(PYTHON) scripts/pattern.py
	$(PYTHON) scripts/zscore_deck.py
	$(PYTHON) scripts/array_deck.py
	$(PYTHON) scripts/column_deck.py
	$(PYTHON) scripts/model_deck.py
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

# OWN RULE MEASURES ON THE DRAWN ARRAY
rules: layout
	$(PYTHON) scripts/rules.py build/gds/sq_array.gds

# WHOLE CHECK
# Both configurations run at once, each into its own log, printed in order.
CONFIGS := signoff/squent.toml signoff/squent_array.toml

signoff:
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: setup netlists test rules
	$(MAKE) --no-print-directory signoff; status=$$?; echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec .pytest_cache tests/__pycache__ benches/__pycache__

# OUTSIDE CI
# Port B's clock from -1.5 to +1.5 ns of port A's at every corner, one run a
# corner on the extracted array. About an hour of one core a corner.
# Results go to build/sweeps/skew.
skew: layout
	signoff extract signoff/squent_array.toml sq_array
	$(PYTHON) scripts/skew_sweep.py --jobs 2

# The pattern with mismatch, three fixed seeds at each of two corners. signoff
# runs the nominal corner first, so each corner takes four pattern runs. Each
# corner has its own folder, since other pattern runs empty the default one.
mismatch: layout
	signoff sim $(CONFIG) pattern --corner ss_cold --samples 3 -j 2 --out build/mismatch/ss_cold
	signoff sim $(CONFIG) pattern --corner ff_hot --samples 3 -j 2 --out build/mismatch/ff_hot

# Two simulations at a time, about half an hour. Results go to build/crossings.
.PHONY: crossings
crossings: netlists
	$(PYTHON) scripts/crossings.py all

# LAYOUT
# The drawn array and its pictures, from klayout's Python module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
.PHONY: layout plots

layout:
	$(KLAYOUT_PYTHON) layout/sq_array.py

plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# Datasheet curves from the figures of the last `signoff run`
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) doc/plots.py
