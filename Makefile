CARGO ?= cargo
TOWL := target/release/towl
VENV := build/venv
PYTHON := $(VENV)/bin/python
SOURCES := Cargo.toml $(wildcard Cargo.lock) $(shell find src config -type f)

# post-processing scripts run under signoff with the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists test cargo-test pytest signoff timing clean

all: build/.built

$(TOWL): $(SOURCES)
	$(CARGO) build --release --locked

build/.built: $(TOWL)
	$(TOWL) build --out build
	touch $@

netlists: $(TOWL)
	$(TOWL) build --netlists --out build

$(VENV)/.installed: tb/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r tb/requirements.txt
	touch $@

cargo-test:
	$(CARGO) test --release --locked

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: build/.built $(VENV)/.installed
	signoff run signoff/towl.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: cargo-test pytest signoff

# wall time of extracted line runs at tt, for the CI budget in doc/line.rst
timing: build/.built
	tb/timing.sh

clean:
	rm -rf build target
