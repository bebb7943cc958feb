# alfselfcal: the user's verbs.
#   make size                      the sizer (genetic search, then Levenberg-Marquardt)
#   make bench CORNER=slow_cold    S-parameters, Rollett K, NF and IIP3 at one corner
#   make calibrate CORNER=fast_hot start-up calibration on transistors; prints the final code
#   make test                      the tests, then `signoff run` on each configuration
# Not built yet (see signoff/pending): model, datasheet.

CORNER ?= typical
PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv rtl size bench calibrate test pytest signoff
all: venv rtl

rtl: build/rtl/sar_cosim.vvp

include Makefile.rtl

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

size: venv
	$(PYTHON) -m alfselfcal.sizer

bench: venv rtl
	signoff sim signoff/alfselfcal.toml sparam noise iip3 --corner $(CORNER) --samples 0

calibrate: venv rtl
	mkdir -p build
	signoff sim signoff/alfselfcal.toml cal --corner $(CORNER) --samples 0 | tee build/calibrate-$(CORNER).log
	@grep -E '^ *code = ' build/calibrate-$(CORNER).log | tail -n 1 | sed 's/^ */final /' || \
	  { echo "calibrate: no final code was printed"; exit 1; }

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv rtl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
