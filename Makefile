# ──────────────────────────────────────────────────────────────
# Makefile   LISFA venv, build, tests and sign-off
# ──────────────────────────────────────────────────────────────

PYTHON   ?= python3.11
KIT      ?= sky130
VENV     := .venv
PY       := $(VENV)/bin/python
SAMPLES  ?= 200
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/lisfa_*.toml))

# Option lines and one .spiceinit line of the second flash-estimate run,
# and its ngspice runs at once
ESTIMATE_OPTIONS ?=
ESTIMATE_INIT    ?=
ESTIMATE_JOBS    ?= 1
EXTRACTED        := $(foreach cell,comparator bias clock ladder,build/signoff/lisfa_sky130/netlists/lisfa_$(cell).spice)

# Cores: on six or more, make test runs the sign-off run beside the
# other checks, which take two
CORES        := $(shell nproc)
SMALL        := $(filter 1 2 3 4 5,$(CORES))
TEST_JOBS    := $(if $(SMALL),1,2)
LOCAL_JOBS   ?= $(if $(SMALL),$(CORES),2)
SIGNOFF_JOBS ?= $(if $(SMALL),$(CORES),$(shell echo $$(($(CORES) - 2))))
export SIGNOFF_JOBS

# Own checks that fail now, each named in a row of signoff/pending, as
# --listed-miss CHECK
SIZING_MISSES  := --listed-miss "full scale"
LOADED_MISSES  :=
HISTORY_MISSES :=
PHASES_MISSES  := --listed-miss tt:lead --listed-miss ff_cold:lead --listed-miss ff_hot:lead --listed-miss ss_cold:on --listed-miss ss_hot:on --listed-miss ss_cold:off

.PHONY: all venv build test signed-off checked pytest signoff sizing sizing-write loaded offset-mc check-rings check-pins \
        check-ladder check-wiring check-switching history-extracted clock-phases mismatch-cases bench-times fault-row settings-proof flash-proof \
        flash-estimate tables bench-generate clean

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

test:
	@$(MAKE) --no-print-directory -j$(TEST_JOBS) --output-sync=target signed-off checked
	@echo "── signoff/pending ──"
	@cat signoff/pending

# The sign-off run and the checks that read its results
signed-off: signoff
	$(PY) -m lisfa.checks.ladder
	$(PY) -m lisfa.checks.wiring
	$(PY) -m lisfa.checks.switching
	$(PY) -m lisfa.checks.benchtime

# The checks that need no sign-off run
checked: pytest sizing loaded settings-proof history-extracted clock-phases

pytest: build
	$(PY) -m pytest -q

signoff: build
	@for config in $(CONFIGS); do \
	    echo "── signoff run $$config ──"; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

sizing: $(PY)
	$(PY) -m lisfa.quantizer.sizing --jobs $(LOCAL_JOBS) $(SIZING_MISSES)

sizing-write: $(PY)
	$(PY) -m lisfa.quantizer.sizing --write $(SIZING_MISSES)

loaded: build
	$(PY) -m lisfa.quantizer.loaded --jobs $(LOCAL_JOBS) $(LOADED_MISSES)

offset-mc: build
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    signoff sim signoff/lisfa_sky130.toml offset --schematic --corner $$corner --samples $(SAMPLES) || exit 1; \
	done

check-rings: build
	$(PY) -m lisfa.checks.rings build/gds

check-pins: build
	$(PY) -m lisfa.checks.pins build/gds

tables: $(PY)
	$(PY) -m lisfa.quantizer.tables --write

check-ladder: signoff
	$(PY) -m lisfa.checks.ladder

check-wiring: signoff
	$(PY) -m lisfa.checks.wiring

check-switching: signoff
	$(PY) -m lisfa.checks.switching

bench-times: signoff
	$(PY) -m lisfa.checks.benchtime

# ── faults at a named corner ──────────────────────────────────
# The command of a [[fault]]: one bench at one corner, its rows judged
# by signoff sim, which exits 1 on a missed row, and its runs, cycles
# and core-minutes printed for make bench-times.
CONFIG  ?= signoff/lisfa_sky130.toml
FLAGS   ?=

fault-row:
	@status=0; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $(BENCH) -j $(SIGNOFF_JOBS) --corner $(CORNER) $(FLAGS) \
	    || status=$$?; \
	$(PY) -m lisfa.checks.benchtime --summary build/signoff/$(basename $(notdir $(CONFIG))).sim.$(BENCH)/spec || status=1; \
	exit $$status

# ── clock phases in the extracted flash ───────────────────────
# The phases bench at every corner on the extracted flash, judged by
# lisfa.checks.phases.
clock-phases: build
	@PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) phases -j $(LOCAL_JOBS) \
	    --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/phases > build/phases.log 2>&1 \
	    || { echo "phases: signoff sim exited $$?; see build/phases.log"; exit 1; }
	$(PY) -m lisfa.checks.benchtime --summary build/phases/spec
	$(PY) -m lisfa.checks.phases build/phases/spec/phases $(PHASES_MISSES)

# ── history on the extracted comparator ───────────────────────
# The history bench at every corner on the extracted comparator, bias
# and clock; no row of the specification reads it, so its shift is
# judged by lisfa.checks.history against 0.3 mV.
history-extracted: build
	@PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) history -j $(LOCAL_JOBS) \
	    --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/history > build/history.log 2>&1 \
	    || { echo "history: signoff sim exited $$?; see build/history.log"; exit 1; }
	$(PY) -m lisfa.checks.benchtime --summary build/history/spec
	$(PY) -m lisfa.checks.history build/history/spec/history $(HISTORY_MISSES)

# The decision and history benches with mismatch, two samples at tt:
# cases that fail and stand listed in signoff/pending, too costly for
# every run (about 15 core-minutes)
mismatch-cases: build
	@PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) decision history -j $(LOCAL_JOBS) \
	    --corner tt --samples 2 --out build/mismatch \
	    || echo "mismatch-cases: signoff sim exited $$? on the listed misses"
	@grep -h "wrong or missing\|history_mv\|decision_ns" build/mismatch/spec/*/*/run.log

# ── simulator settings ────────────────────────────────────────
# Benches under benches/settings/reference.spice and chosen.spice, their
# figures compared run by run: the comparator benches at tt and the
# slowest corner in every test run, the flash benches on demand. A
# missed row does not stop the runs, since the figures are compared.
PROOF_CORNERS  ?= tt,ff_cold
PROOF_SAMPLES  ?= 3
FLASH_CORNERS  ?= tt,ff_cold
FLASH_FLAGS    ?= --schematic

settings-proof: build
	@mkdir -p build/settings
	@for setting in reference chosen; do \
	    for bench in offset decision; do \
	        samples=$$(test $$bench = offset && echo "--samples $(PROOF_SAMPLES)"); \
	        PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $$bench -j $(LOCAL_JOBS) --corner $(PROOF_CORNERS) $$samples \
	            -D settings=$$setting --out build/settings/$$bench-$$setting > build/settings/$$bench-$$setting.log 2>&1 \
	            || echo "settings: signoff sim $$bench under $$setting exited $$?; see build/settings/$$bench-$$setting.log"; \
	    done; \
	done
	$(PY) -m lisfa.checks.settings build/settings/offset-reference/spec build/settings/offset-chosen/spec
	$(PY) -m lisfa.checks.settings build/settings/decision-reference/spec build/settings/decision-chosen/spec

flash-proof: build
	@mkdir -p build/settings
	@for setting in reference chosen; do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) thresholds fft kickback --corner $(FLASH_CORNERS) \
	        $(FLASH_FLAGS) -D settings=$$setting --out build/settings/flash-$$setting \
	        > build/settings/flash-$$setting.log 2>&1 \
	        || echo "settings: signoff sim under $$setting exited $$?; see build/settings/flash-$$setting.log"; \
	done
	$(PY) -m lisfa.checks.settings build/settings/flash-reference/spec build/settings/flash-chosen/spec

# ── flash estimate ────────────────────────────────────────────
# Extraction only where its netlists are missing, since a signoff run
# empties the folder of the last one
flash-estimate: build
	@for netlist in $(EXTRACTED); do \
	    test -f $$netlist || { PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lisfa_sky130.toml --only pex \
	        || exit 1; break; }; \
	done
	$(PY) -m lisfa.checks.estimate --jobs $(ESTIMATE_JOBS) $(foreach option,$(ESTIMATE_OPTIONS),--option $(option)) \
	    $(if $(ESTIMATE_INIT),--init "$(ESTIMATE_INIT)")

# ── benchmarks ────────────────────────────────────────────────

bench-generate: $(PY)
	$(PY) -m lisfa.build --kit $(KIT) --out build/bench --time

clean:
	rm -rf build
