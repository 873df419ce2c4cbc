SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/subgem.toml
# the venv holds the klayout module
KLAYOUT_PYTHON ?= $(VENV)/bin/python

.PHONY: sim check test signoff venv layout layout-plot review section replica-op gm-mismatch trim-supply open-trim clean

venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy pytest klayout
	touch $@

sim: venv
	$(SIM) ac --corner tt
	$(SIM) thd --corner tt

test: venv
	$(VENV)/bin/python -m pytest -q tests

layout: venv
	$(KLAYOUT_PYTHON) layout/biquad_hf.py build/layout/biquad_hf.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/biquad_hf.gds doc/biquad_hf_layout.png

signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# runs kept outside sign-off, recorded in doc/design_review.rst
review: section replica-op gm-mismatch trim-supply open-trim

section: venv
	for corner in tt slow_cold fast_hot; do $(SIM) section_lf --corner $$corner; done

replica-op: venv
	for corner in tt fast_hot slow_cold; do \
	  $(SIM) replica_op --corner $$corner; \
	  grep '^sink' build/signoff/subgem.sim.replica_op/spec/replica_op/$$corner/run.log; \
	done

gm-mismatch: venv
	$(SIM) gm --corner tt --samples 10

trim-supply: venv
	for code in 0 4 7; do $(SIM) supply --corner tt --at trim_code=$$code; done

open-trim: venv
	$(SIM) ac --corner tt --samples 0 --at trim_series=1e15

clean:
	rm -rf build
