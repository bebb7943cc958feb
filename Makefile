# ---------------------------------------------------------------------------------------
# Makefile  the user's verbs of alfselfcal
# ---------------------------------------------------------------------------------------

CORNER   ?= typical
PYTHON   := .venv/bin/python
CONFIGS  := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
DRAWN    := lna_core bias_dac
GDS      := $(DRAWN:%=build/gds/%.gds)
MERGED   := $(DRAWN:%=build/extracted/%.merged.spice)

.PHONY: all venv rtl size bench calibrate model model-mismatch model-tone model-linearity datasheet layout extracted crossings mismatch-slow iip3-sweep \
        test pytest signoff
all: venv rtl layout extracted

rtl: build/rtl/sar_cosim.vvp

include Makefile.rtl

# ---- Python packages from the registry
venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# ---- sizing, benches and calibration
size: venv
	$(PYTHON) -m alfselfcal.sizer

bench: venv rtl layout extracted
	signoff sim signoff/alfselfcal.toml sparam noise iip3 --corner $(CORNER) --samples 0 \
	  --out build/bench/$(CORNER)
	$(PYTHON) -m alfselfcal.touchstone build/bench/$(CORNER)/spec/sparam/$(CORNER) \
	  build/bench/$(CORNER)/alfselfcal_$(CORNER)

# About 3 minutes on one core: one calibration transient, then S21 at all 32 codes.
calibrate: venv rtl layout extracted
	signoff sim signoff/alfselfcal.toml cal --corner $(CORNER) --samples 0 --out build/calibrate/$(CORNER)
	@code=$$(sed -n 's/^code = \([0-9][0-9]*\)$$/\1/p' build/calibrate/$(CORNER)/spec/cal/$(CORNER)/post.log | tail -n 1); \
	  if [ -z "$$code" ]; then echo "calibrate: the run printed no final code"; exit 1; fi; \
	  echo "final code $$code at $(CORNER)"

# ---- the model: fitted from block runs at a corner, against the whole circuit's calibration
# (about 4 minutes on one core); the fit is recorded in runs/model/
model: venv rtl layout extracted
	signoff sim signoff/alfselfcal.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	@mkdir -p runs/model
	@cp build/model/$(CORNER)/spec/model/$(CORNER)/fit.json runs/model/fit_$(CORNER).json
	@sed -n 's/^s21_gap_db = /model against transistors, calibrated S21 (dB): /p' \
	  build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# ---- the model's long records (runs/model-*.md) from the recorded fits in runs/model/, outside CI
RECORDS := build/model-records

# About 40 minutes on 2 cores: the offset bench at the five corners and the cal bench's mismatch
# samples at typical and slow_cold (10 each), then 15 seeded DAC runs a corner and the draws
model-mismatch: venv rtl layout extracted
	for corner in typical slow_cold slow_hot fast_cold fast_hot; do \
	  signoff sim signoff/alfselfcal.toml offset --corner $$corner --samples 10 -j 2 \
	    --out $(RECORDS)/offset/$$corner || exit 1; done
	for corner in typical slow_cold; do \
	  signoff sim signoff/alfselfcal.toml cal --corner $$corner --samples 10 -j 2 \
	    --out $(RECORDS)/cal-$$corner || exit 1; done
	$(PYTHON) -m alfselfcal.model_records mismatch --draws 5000 --workers 2 --offsets $(RECORDS)/offset \
	  --check typical=$(RECORDS)/cal-typical --check slow_cold=$(RECORDS)/cal-slow_cold

# About 10 minutes on 2 cores: five whole-circuit calibrations with the tone moved, the core's band sweeps
model-tone: venv rtl layout extracted
	$(PYTHON) -m alfselfcal.model_records tone-decks
	signoff sim $(RECORDS)/tone/tone.toml cal_nominal cal_pm2 cal_pp2 cal_fm30 cal_fp30 \
	  --corner typical --samples 0 -j 2 --out $(RECORDS)/tone-check
	$(PYTHON) -m alfselfcal.model_records tone --check $(RECORDS)/tone-check \
	  --cells $(RECORDS)/tone-check/spec/cal_nominal/typical/cells.spice

# About 150 minutes on 2 cores: twelve two-tone runs at forced codes (3 ps largest step; four of them
# typical at 1.08 and 1.32 V), then one-tone level searches for 1 dB compression at the same twelve
# points (10 ps, and 3 ps at one point)
model-linearity: venv rtl
	$(PYTHON) -m alfselfcal.model_records linearity --workers 2

# ---- the datasheet: doc/datasheet.md and its plots from the latest sign-off run and runs/
datasheet: venv
	$(PYTHON) -m alfselfcal.datasheet $(if $(NOISE_SWEEP),--noise-sweep $(NOISE_SWEEP))

# ---- layout: GDS of the drawn cells, then the extracted netlists with fingers merged
layout: venv $(GDS)
build/gds/%.gds: layout/%.py layout/draw.py ip/%.sp
	$(PYTHON) layout/$*.py

extracted: $(MERGED)
build/extracted/%.merged.spice: build/gds/%.gds layout/merge.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# ---- recorded runs, outside CI
crossings: venv rtl layout extracted
	for corner in fast_hot_lowv slow_cold_highv slow_hot_fastpass fast_cold_slowpass; do \
	  signoff sim benches/crossings.toml cal offset --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; done

mismatch-slow: venv rtl layout extracted
	signoff sim signoff/alfselfcal.toml cal --corner slow_cold --samples 10 --out build/mismatch-slow

iip3-sweep: venv rtl
	$(PYTHON) -m alfselfcal.iip3sweep --corner $(CORNER)

# ---- the tests: pytest, then sign-off on each configuration, then what is still open
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv rtl layout extracted
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
