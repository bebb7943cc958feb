# ---------------------------------------------------------------------------------------
# Makefile  the user's verbs of alfselfcal
# ---------------------------------------------------------------------------------------

CORNER   ?= typical
PYTHON   := .venv/bin/python
CONFIGS  := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
DRAWN    := lna_core bias_dac
GDS      := $(DRAWN:%=build/gds/%.gds)
MERGED   := $(DRAWN:%=build/extracted/%.merged.spice)

.PHONY: all venv rtl size bench calibrate model model-offsets model-mismatch model-tone model-linearity datasheet layout extracted crossings \
        extraction-rc mismatch-slow mismatch-slow-hot iip3-sweep convergence threshold-centring match-views \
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
size: venv layout extracted
	$(PYTHON) -m alfselfcal.sizer

bench: venv rtl layout extracted
	signoff sim signoff/alfselfcal.toml sparam noise iip3 --corner $(CORNER) --samples 0 \
	  --out build/bench/$(CORNER)
	$(PYTHON) -m alfselfcal.touchstone build/bench/$(CORNER)/spec/sparam/$(CORNER) \
	  build/bench/$(CORNER)/alfselfcal_$(CORNER)

# About 4 minutes on two cores: two calibration transients (from the operating point and after a
# power-up), each then S21 at all 32 codes; the code printed is the one from the operating point.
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

# the cal bench's 10 fixed-seed mismatch samples at a corner: $(call cal-samples,CORNER,FOLDER[,-j N])
cal-samples = signoff sim signoff/alfselfcal.toml cal --corner $(1) --samples 10 $(3) --out $(2)

# The model's offset term: the offset bench's 30 fixed-seed samples at each of the five corners, with
# the bench's own integration setting (155 runs with the five no-mismatch ones: 12.6 minutes with
# -j 3 on 2026-12-25, other runs sharing the machine; about 19 minutes on 2 cores). OFFSETS=DIR
# takes finished runs of this command (DIR/CORNER) in place of running them.
OFFSET_SAMPLES := 30
OFFSETS ?=
OFFSET_RUNS = $(or $(OFFSETS),$(RECORDS)/offset)
model-offsets: venv rtl layout extracted
	for corner in typical slow_cold slow_hot fast_cold fast_hot; do \
	  signoff sim signoff/alfselfcal.toml offset --corner $$corner --samples $(OFFSET_SAMPLES) -j 2 \
	    --out $(RECORDS)/offset/$$corner || exit 1; done

# the draws' gain-shift term and their check: the cal bench's samples at typical and slow_cold
SHIFT_CHECKS := --check typical=$(RECORDS)/cal-typical --check slow_cold=$(RECORDS)/cal-slow_cold

# About 65 minutes on 2 cores, 45 with OFFSETS: the offset runs (model-offsets, unless OFFSETS names
# finished ones), the cal bench's mismatch samples at typical and slow_cold (10 each, about 3.3
# minutes a run), then 15 seeded DAC runs a corner and the draws
model-mismatch: venv rtl layout extracted $(if $(OFFSETS),,model-offsets)
	$(call cal-samples,typical,$(RECORDS)/cal-typical,-j 2)
	$(call cal-samples,slow_cold,$(RECORDS)/cal-slow_cold,-j 2)
	$(PYTHON) -m alfselfcal.model_records mismatch --draws 5000 --workers 2 --offsets $(OFFSET_RUNS) \
	  --offset-samples $(OFFSET_SAMPLES) $(SHIFT_CHECKS)

# About 20 minutes on 2 cores, after model-mismatch, whose offset runs, DAC runs (--reuse) and cal
# samples at typical and slow_cold give the draws' terms: the cal bench's 10 samples at slow_hot on
# transistors, set against the model's draws there, which they take no part in
# (runs/mismatch-slow-hot.md)
mismatch-slow-hot: venv rtl layout extracted
	$(call cal-samples,slow_hot,build/mismatch-slow-hot,-j 2)
	$(PYTHON) -m alfselfcal.model_records mismatch --corners slow_hot --draws 5000 --workers 2 --reuse \
	  --offsets $(OFFSET_RUNS) --offset-samples $(OFFSET_SAMPLES) $(SHIFT_CHECKS) \
	  --check-only slow_hot=build/mismatch-slow-hot --no-plot --record runs/mismatch-slow-hot.md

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

# lna_core signs off on its extraction with wire resistance (build/extracted/lna_core.spice),
# whose split nets merge.py cannot merge; the whole circuit takes the capacitance-only
# extraction (build/extracted/c/), merged (runs/extraction-rc.md compares the two)
build/extracted/lna_core.merged.spice: build/gds/lna_core.gds layout/merge.py signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/lna_core.toml lna_core -D parasitics=c --to build/extracted/c
	$(PYTHON) layout/merge.py build/extracted/c/lna_core.spice $@

# the core's fingers as one device of ng fingers, the schematic's view (design review E7)
build/extracted/lna_core.device.spice: build/extracted/lna_core.merged.spice
	$(PYTHON) layout/merge.py --view device build/extracted/c/lna_core.spice $@

# ---- recorded runs, outside CI
crossings: venv rtl layout extracted
	for corner in fast_hot_lowv slow_cold_highv slow_hot_fastpass fast_cold_slowpass; do \
	  signoff sim benches/crossings.toml cal offset --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; done

# About 50 minutes on 2 cores, outside CI: the whole circuit's sparam and noise benches at typical
# and fast_hot on the core's merged c-only netlist and on its rc extraction (runs/extraction-rc.md).
# The rc netlist is finger by finger with split nets: its calibration transient took 18 minutes
# against 2 on the merged one, so benches/extraction-rc.toml triples the benches' time-outs.
EXTRACTION_RC := build/extraction-rc
extraction-rc: venv rtl layout extracted benches/extraction-rc.toml
	@mkdir -p $(EXTRACTION_RC)
	$(PYTHON) layout/netres.py build/extracted/lna_core.spice g2 > $(EXTRACTION_RC)/netres.md
	signoff sim benches/extraction-rc.toml sparam noise --corner typical,fast_hot --samples 0 -j 2 \
	  --out $(EXTRACTION_RC)/c
	signoff sim benches/extraction-rc.toml sparam noise --corner typical,fast_hot --samples 0 -j 2 \
	  -D lna_core_netlist=build/extracted/lna_core.spice --out $(EXTRACTION_RC)/rc
	$(PYTHON) -m alfselfcal.extraction_rc $(EXTRACTION_RC)/c $(EXTRACTION_RC)/rc

mismatch-slow: venv rtl layout extracted
	$(call cal-samples,slow_cold,build/mismatch-slow)

# About 50 minutes on 3 cores: the cal bench at the sign-off's integration setting against gear at
# 2 ps at the five corners, and eight more settings at typical and slow_cold (runs/convergence-runs.md)
convergence: venv rtl layout extracted
	$(PYTHON) -m alfselfcal.convergence --study --workers 3 --record runs/convergence-runs.md

# About 15 minutes on 3 cores: the cal bench at the five corners at the two trial thresholds and the
# fixture's, against the offset runs of model-offsets (runs/threshold-centring.md)
threshold-centring: venv rtl layout extracted $(if $(OFFSETS),,model-offsets)
	$(PYTHON) -m alfselfcal.centring --vthr -0.032675 --vthr -0.033875 --vthr -0.033525 \
	  --offsets $(OFFSET_RUNS) --workers 3 --record runs/threshold-centring.md

# About 8 minutes on 3 cores: the sparam bench at the five corners in both views of the core's
# multi-finger devices (runs/match-views.md)
match-views: venv rtl layout extracted build/extracted/lna_core.device.spice
	$(PYTHON) -m alfselfcal.views --workers 3 --record runs/match-views.md

iip3-sweep: venv rtl
	$(PYTHON) -m alfselfcal.iip3sweep --corner $(CORNER)

# ---- the tests: pytest, then sign-off on each configuration, then what is still open
pytest: venv
	$(PYTHON) -m pytest -q tests

# The three configurations side by side: the drawn cells' runs are short and overlap the whole
# IP's, whose planted faults run one at a time. Each run's output is printed whole when it ends.
signoff: venv rtl layout extracted
	@$(MAKE) --no-print-directory -j 3 -O $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@echo "== signoff run signoff/$*.toml"; signoff run signoff/$*.toml

test: pytest signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
