# ──────────────────────────────────────────────────────────────
# Makefile   LISFA venv, build, tests and sign-off
# ──────────────────────────────────────────────────────────────

PYTHON   ?= python3.11
KIT      ?= sky130
VENV     := .venv
PY       := $(VENV)/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/lisfa_*.toml))

.PHONY: all venv build test pytest signoff check-rings check-ladder tables bench-generate clean

# ── build ─────────────────────────────────────────────────────

all: build

venv: $(PY)

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

build: $(PY)
	$(PY) -m lisfa.build --kit $(KIT) --out build

# ── tests and sign-off ────────────────────────────────────────

test: pytest signoff check-ladder
	@echo "── signoff/pending ──"
	@cat signoff/pending

pytest: build
	$(PY) -m pytest -q

signoff: build
	@for config in $(CONFIGS); do \
	    echo "── signoff run $$config ──"; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done

check-rings: build
	$(PY) -m lisfa.checks.rings build/gds

tables: $(PY)
	$(PY) -m lisfa.quantizer.tables --write

check-ladder: signoff
	$(PY) -m lisfa.checks.ladder

# ── benchmarks ────────────────────────────────────────────────

bench-generate: $(PY)
	$(PY) -m lisfa.build --kit $(KIT) --out build/bench --time

clean:
	rm -rf build
