CARGO ?= cargo
TOWL := target/release/towl
VENV := build/venv
PYTHON := $(VENV)/bin/python
SOURCES := Cargo.toml $(wildcard Cargo.lock) $(shell find src config -type f)

# post-processing scripts run under signoff with the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists test cargo-test pytest guard-rings signoff timing bench-time column-time bias-coherence budget estimate clean

all: build/.built

$(TOWL): $(SOURCES)
	$(CARGO) build --release --locked

build/.built: $(TOWL)
	$(TOWL) build --out build
	touch $@

netlists: $(TOWL)
	$(TOWL) build --netlists --out build

$(VENV)/.installed: tb/requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r tb/requirements.txt
	touch $@

cargo-test:
	$(CARGO) test --release --locked

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

# thick-oxide devices inside their guard rings (R10), on every drawn cell that holds one
guard-rings: build/.built $(VENV)/.installed
	@status=0; for cell in $$($(TOWL) cells --drawn); do \
		test -f build/netlist/$$cell.spice || { echo "$$cell: no netlist"; status=1; continue; }; \
		grep -q g5v0d10v5 build/netlist/$$cell.spice || continue; \
		echo "$$cell:"; \
		$(PYTHON) checks/guard_rings.py build/gds/$$cell.gds build/netlist/$$cell.spice || status=1; \
	done; exit $$status

signoff: build/.built $(VENV)/.installed
	signoff run signoff/towl.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: cargo-test pytest guard-rings signoff

# wall time of extracted line runs at tt, for the CI budget in doc/line.rst
timing: build/.built
	tb/timing.sh

# one 3 ns pulse through eight stages at the 25 ns code, a study at tt that CI does not run, for its ngspice time
column-time: build/.built $(VENV)/.installed
	signoff sim signoff/study.toml column_time --corner tt -j 1 --out build/sim_column_time

# one run at tt of each bench of the stage and the front end, one after another, for make estimate
TIMED_BENCHES ?= tuning deadtime inject gateoff mismatch drift restorer armlead armfall photon fe_deadtime fe_inject
bench-time: build/.built $(VENV)/.installed
	@for bench in $(TIMED_BENCHES); do \
		echo "$$bench: $$(uptime)"; \
		signoff sim signoff/towl.toml $$bench --corner tt --samples 2 -j 1 --out build/sim_time_$$bench > build/sim_time_$$bench.txt || echo "$$bench: signoff sim failed"; \
	done

# shared bias noise through 1 to 4 stages on one bias cell, a study at tt that CI does not run
bias-coherence: build/.built $(VENV)/.installed
	signoff sim signoff/study.toml coherence --corner tt --out build/sim_coherence

# simulation budget of a finished signoff run, for doc/architecture.rst: make budget RUN=C10
# COMMIT is HEAD unless given, so give it where the build folder comes from another checkout.
# --file-times times the logs that a .control section leaves without an elapsed line (BUDGET_OPTIONS= drops it).
BUDGET_FROM ?= build/signoff/towl
COMMIT ?= $(shell git rev-parse --short=7 HEAD)
BUDGET_OPTIONS ?= --file-times
budget:
	@test -n "$(RUN)" || { echo "budget: name the run, as in make budget RUN=C10"; exit 1; }
	python3 tb/budget.py $(BUDGET_FROM) --run "$(RUN)" --commit "$(COMMIT)" $(BUDGET_OPTIONS) --out doc/budget_table.rst

# wall time of a whole signoff run from timed runs, for doc/budget.rst: make estimate RUN=E1 TIMES="build/sim_a build/sim_b"
# The first folder of TIMES that holds a bench times it, so a finished signoff run comes last and times the rest.
# BEFORE is CI's time before the spec group and FAULT_BUILD the longest fault build, both of run C15. The column's
# pulse bench is timed as the column_time study, and jitter, which fails on the flat extracted stage, may be timed on
# the schematic.
TIMES ?= $(wildcard build/sim_time_*) build/sim_column_time build/signoff/towl
BEFORE ?= 215
FAULT_BUILD ?= 49
ESTIMATE_OPTIONS ?= --stand-in pulse=column_time --leave-out idle --leave-out toa --allow-schematic jitter
estimate:
	@test -n "$(RUN)" || { echo "estimate: name the estimate, as in make estimate RUN=E1"; exit 1; }
	python3 tb/estimate.py --name "$(RUN)" $(addprefix --times ,$(TIMES)) --before $(BEFORE) --fault-build $(FAULT_BUILD) \
		$(ESTIMATE_OPTIONS) --out doc/estimate_table.rst

clean:
	rm -rf build target
