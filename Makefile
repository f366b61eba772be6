SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build test signoff pytest pending eye plots levels clean

all: build

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# generated benches and pattern
build: $(VENV)/.installed benches/prbs7.inc benches/vce.sp benches/iref_absent.sp

benches/prbs7.inc: tools/prbs7.py
	$(PYTHON) tools/prbs7.py --output $@

benches/vce.sp benches/iref_absent.sp &: tools/vce_bench.py $(wildcard ip/*.sp)
	$(PYTHON) tools/vce_bench.py

# the whole check: every configuration, the open items, then pytest
test: build
	@status=0; mkdir -p build; \
	for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo; echo "signoff verdicts:"; \
	for config in $(CONFIGS); do \
	  printf '  %s: ' $$config; tail -n 1 build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo; echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending; echo; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# the main job: the 10 Gb/s PRBS7 eye at one corner, printed and plotted
eye: build
	signoff sim signoff/alnis.toml prbs --corner $(CORNER) --out build/eye_$(CORNER)
	$(PYTHON) -m alnis.plots eye build/eye_$(CORNER)/spec/prbs/$(CORNER)/prbs.raw doc/eye_$(CORNER).png

# datasheet curves at typical
plots: build
	signoff sim signoff/alnis.toml ac step --corner tt --out build/plots
	$(PYTHON) -m alnis.plots ac build/plots/spec/ac/tt/ac.raw doc/ac_tt.png
	$(PYTHON) -m alnis.plots step build/plots/spec/step/tt/step.raw doc/step_tt.png

# operating levels at the five corners (no row holds them, so signoff run leaves them out)
levels: build
	set -o pipefail; for corner in tt slow_hot slow_cold fast_cold fast_hot; do \
	  signoff sim signoff/alnis.toml levels --corner $$corner --out build/levels_$$corner | grep '^levels' || exit 1; \
	done

clean:
	rm -rf build
