SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/subgem.toml

.PHONY: sim check test signoff venv section replica-op gm-mismatch crossings clean

venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy pytest
	touch $@

sim: venv
	$(SIM) ac --corner tt
	$(SIM) thd --corner tt

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
