SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build layout test signoff pytest pending sim eye plots levels crossings offset-split datasheet rc clean

all: build

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# generated benches and pattern
VCE_BENCHES := $(foreach variant,vce vce_edge5 vce_ramp200n vce_ramp1u vce_noiref vce_noiref_edge5 \
  vce_noiref_ramp200n vce_noiref_ramp1u iref_absent,benches/$(variant).sp)
build: $(VENV)/.installed layout benches/prbs7.inc benches/prbs7_edge5.inc $(VCE_BENCHES)

# drawn blocks: one klayout script each, writing build/gds/CELL.gds and doc/CELL_layout.png
LAYOUT_CELLS := alnis_outdrv alnis_bias alnis_ladder
layout: $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))

build/gds/%.gds: layout/%.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (the python with the klayout module)" >&2; exit 1; }
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$*.py

benches/prbs7.inc: tools/prbs7.py
	$(PYTHON) tools/prbs7.py --output $@

benches/prbs7_edge5.inc: tools/prbs7.py
	$(PYTHON) tools/prbs7.py --ramp-ps 6.25 --output $@

$(VCE_BENCHES) &: tools/vce_bench.py $(wildcard ip/*.sp)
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

# one bench at one corner from a fresh clone, for example make sim BENCH=prbs CORNER=slow_hot
BENCH ?= prbs
sim: build
	signoff sim signoff/alnis.toml $(BENCH) --corner $(CORNER) --out build/sim_$(BENCH)_$(CORNER)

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

# crossing corners outside CI, recorded in doc/crossings.rst; a run that ends in FAIL is recorded too
crossings: build
	signoff run -j $(or $(JOBS),4) signoff/crossings/alnis_crossings.toml; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) tools/crossings_table.py

# rc extraction of the drawn blocks outside CI, recorded in doc/rc.rst: each block's own
# configuration, then the channel's ac, step and levels benches at the five corners; a block run
# that ends in FAIL is recorded too, and only one that cannot run stops the target
rc: build
	$(PYTHON) tools/rc_configs.py $(CONFIGS)
	for cell in $(LAYOUT_CELLS); do \
	  signoff run -j $(or $(JOBS),4) build/rc/$${cell}_rc.toml; status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	for corner in tt slow_hot slow_cold fast_cold fast_hot; do \
	  signoff sim -j $(or $(JOBS),4) build/rc/alnis_rc.toml ac step levels --corner $$corner --out build/rc/alnis_$$corner || exit 1; \
	done

# offset sigma with one block's mismatch at a time, recorded in doc/offset_split.rst
offset-split: build
	$(PYTHON) tools/offset_split.py -j $(or $(JOBS),4)

# datasheet curves at typical and layout sizes, and the electrical table when RUN_NAME names the run
RUN ?= build/signoff/alnis
HD3_SWINGS ?= 0.2,0.4,0.6,0.8,1.0
datasheet: build
	for bench in ac step prbs noise rl model; do \
	  signoff sim signoff/alnis.toml $$bench --corner tt --out build/datasheet_$$bench || exit 1; \
	done
	signoff sim -j 2 signoff/datasheet/alnis_datasheet.toml hd3_swing --corner tt --at vout=$(HD3_SWINGS) \
	  --out build/datasheet_hd3_swing
	$(PYTHON) tools/datasheet.py curves --run $(RUN)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (the python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) tools/datasheet.py layout
	@if [ -n "$(RUN_NAME)" ]; then $(PYTHON) tools/datasheet.py electrical $(RUN) "$(RUN_NAME)"; \
	else echo "electrical table left as it is; set RUN and RUN_NAME to write it from a signoff run"; fi

clean:
	rm -rf build

# long records on the channel model, outside CI, recorded in doc/model.rst
.PHONY: model-eyes touchstone
MODEL_CORNERS := tt slow_hot slow_cold fast_cold fast_hot

model-eyes: build
	signoff sim signoff/alnis.toml model --corner $(CORNER) --out build/model_$(CORNER)
	$(PYTHON) -m alnis.records eyes build/model_$(CORNER)/spec/model/$(CORNER)/model.npz build/model_records_$(CORNER)

touchstone: build
	mkdir -p build/touchstone
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/alnis.toml model --corner $$corner --out build/model_$$corner || exit 1; \
	  cp build/model_$$corner/spec/model/$$corner/alnis_$$corner.s2p build/touchstone/ || exit 1; \
	done
	$(PYTHON) -m alnis.records touchstone $(patsubst %,build/touchstone/alnis_%.s2p,$(MODEL_CORNERS))
