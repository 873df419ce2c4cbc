SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/subgem.toml
# the venv holds the klayout module
KLAYOUT_PYTHON ?= $(VENV)/bin/python

CROSS := signoff sim signoff/review/crossings.toml
REVIEW := build/review
CODES := 0,1,2,3,4,5,6,7

.PHONY: rtl flow flow-plot sim check test signoff venv plots layout layout-plot review section replica-op gm-mismatch trim-supply open-trim mismatch30 crossings linearity logic trim-mismatch30 trim-crossings trim-toggle clean

venv: $(VENV)/.installed
$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy pytest klayout matplotlib
	touch $@

# the whole filter at tt, no mismatch samples
sim: venv layout rtl
	$(SIM) ac thd --corner tt --samples 0 -j 2

# trimcal for icarus, and its synthesised view for the analog benches
RTL := build/rtl
rtl: $(RTL)/trimcal.vvp $(RTL)/trimcal.spice

$(RTL)/trimcal.vvp: rtl/trimcal.sv
	mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

$(RTL)/trimcal.json: rtl/trimcal.sv
	mkdir -p $(RTL)
	yosys -q -p "read_slang $<; synth -flatten -top trimcal; \
	  dfflegalize -cell \$$_DFF_P_ 01 -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01; \
	  abc -g AND,OR,XOR,MUX; opt_clean; check -assert; write_json $@"

$(RTL)/trimcal.spice: $(RTL)/trimcal.json scripts/logic_view.py
	python3 scripts/logic_view.py $< $@

# trimcal through the kit's stock OpenROAD flow; the benches take its routed netlist
FLOW := build/flow
FLOW_RESULTS := $(FLOW)/results/sky130hd/trimcal/base
flow: $(FLOW)/trimcal.v

$(FLOW)/trimcal.v: rtl/trimcal.sv $(wildcard flow/*) scripts/verilog_ports.py
	flow/run.sh

# the picture leaves out boundaries, wells and implants
flow-plot: venv flow
	$(KLAYOUT_PYTHON) layout/plot.py $(FLOW_RESULTS)/6_final.gds doc/trimcal_layout.png --width 640 --height 640 \
	  --hide 236/0,81/4,235/4,78/44,95/20,93/44,94/20,64/20,64/59,122/16,83/44,66/44,66/15

test: venv
	$(VENV)/bin/python -m pytest -q -rs tests

layout: venv
	$(KLAYOUT_PYTHON) layout/biquad_hf.py build/layout/biquad_hf.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/biquad_hf.gds doc/biquad_hf_layout.png

signoff: venv layout rtl flow
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# trim search logic against the oscillator model, in Icarus
logic: venv flow
	$(SIM) logic --samples 0

# runs kept outside sign-off, recorded in doc/design_review.rst
review: section replica-op gm-mismatch trim-supply open-trim

section: venv
	for corner in tt slow_cold fast_hot; do $(SIM) section_lf section_hf --corner $$corner; done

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

# a recorded run may miss its rows, but one that gives no figures fails the target
RECORD = status=0; mkdir -p $(REVIEW); record() { \
	  log=$$1; shift; "$$@" 2>&1 | tee $$log; \
	  if [ $${PIPESTATUS[0]} -gt 1 ] || grep -q "not measured\|runs failed" $$log; then status=1; fi; }

mismatch30: venv
	@$(RECORD); for corner in tt slow_cold fast_hot; do \
	  out=$(REVIEW)/mismatch30_$$corner; \
	  echo "== ac at $$corner, 30 samples"; \
	  record $$out.log $(SIM) ac --corner $$corner --samples 30 -j 2 --out $$out; \
	  python3 scripts/review.py spread $$out --bench ac --corner $$corner --samples 30 \
	    --config signoff/subgem.toml --row lower_edge --row upper_edge --row ripple --show rail_op_v --show vq_op_v || status=1; \
	done; exit $$status

# transistor two-tone IM3 beside the model's, at the three corners
linearity: venv
	@$(RECORD); out=$(REVIEW)/linearity; \
	record $$out.log signoff sim signoff/review/linearity.toml two_tone model \
	  --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out $$out; exit $$status

crossings: venv
	@$(RECORD); out=$(REVIEW)/crossings; \
	for setting in slow_cold:5.0 fast_hot:2.5; do \
	  corner=$${setting%:*}; vdd=$${setting#*:}; \
	  echo "== shortest bench of each block at $$corner, $$vdd V"; \
	  record $$out.$$corner.log $(CROSS) ac section_lf loop startup replica_op --corner $$corner \
	    --at vdd=$$vdd --samples 0 -j 2 --out $$out.$$corner; \
	  echo "== trim codes at $$corner, $$vdd V"; \
	  record $$out.trim_$$corner.log $(CROSS) ac --corner $$corner --at vdd=$$vdd --at trim_code=$(CODES) \
	    --samples 0 -j 2 --out $$out.trim_$$corner; \
	  python3 scripts/review.py trim $$out.trim_$$corner/spec/values.csv \
	    --config signoff/review/crossings.toml --row lower_edge --row upper_edge || status=1; \
	done; \
	echo "== passives against transistors, trim codes"; \
	record $$out.passive.log $(CROSS) ac --corner passive_hot,passive_cold --at trim_code=$(CODES) \
	  --samples 0 -j 2 --out $$out.passive; \
	python3 scripts/review.py trim $$out.passive/spec/values.csv \
	  --config signoff/review/crossings.toml --row lower_edge --row upper_edge || status=1; \
	echo "== rail loop at ff, -40 C, res high"; \
	record $$out.loop.log $(CROSS) loop --corner fast_cold_res_high --at vdd=2.5,3.3,5.0 -j 2 --out $$out.loop; \
	echo "== loop and start-up at ss, 125 C, res low, 5.0 V"; \
	record $$out.slow_hot.log $(CROSS) loop startup --corner slow_hot_res_low -j 2 --out $$out.slow_hot; \
	for corner in slow_cold fast_hot; do \
	  echo "== start-up at $$corner, 10 samples"; \
	  record $$out.startup_$$corner.log $(CROSS) startup --corner $$corner --samples 10 -j 2 \
	    --out $$out.startup_$$corner; \
	  python3 scripts/review.py spread $$out.startup_$$corner --bench startup --corner $$corner --samples 10 \
	    --config signoff/review/crossings.toml --row rail_settle --row rail_peak --row rail_final \
	    --row bias_startup --row common_mode_start --row vq_settle --row vq_peak --show rail_v || status=1; \
	done; \
	echo "== 100 us supply ramp"; \
	record $$out.ramp.log $(CROSS) startup --corner tt,slow_cold,fast_hot --at ramp=100e-6 -j 2 --out $$out.ramp; \
	exit $$status

# the trim search: 30 mismatch samples at slow_cold, then the passive crossings
trim-mismatch30: venv layout rtl flow
	@$(RECORD); out=$(REVIEW)/trim30_slow_cold; \
	record $$out.log $(SIM) trim --corner slow_cold --samples 30 -j 7 --out $$out; \
	python3 scripts/review.py spread $$out --bench trim --corner slow_cold --samples 30 \
	  --config signoff/subgem.toml --row trim_lower_edge --row trim_upper_edge --show code || status=1; \
	python3 scripts/review.py spread $$out --bench trim --corner slow_cold --samples 30 \
	  --config signoff/subgem.toml --row trim_lower_calibrated --row trim_upper_calibrated \
	  --row trim_code_error --row trim_search_time || status=1; exit $$status

trim-toggle: venv layout rtl flow
	@$(RECORD); out=$(REVIEW)/trim_toggle; \
	record $$out.log $(CROSS) trim_toggle --corner tt --samples 0 --out $$out; exit $$status

trim-crossings: venv layout rtl flow
	@$(RECORD); out=$(REVIEW)/trim_passive; \
	record $$out.log $(CROSS) trim --corner passive_hot,passive_cold --samples 0 -j 2 --out $$out; exit $$status

# datasheet plots into doc/, from runs kept outside sign-off
PLOTS := build/plots

# the power row's 20 mW holds at tt only, so the fast_hot start-up run misses it and signoff
# exits 1; only a run that gives no figures stops the plots
plots: venv layout rtl flow
	@$(RECORD); mkdir -p $(PLOTS); \
	record $(PLOTS)/corners.log $(SIM) ac startup --corner tt,slow_cold,fast_hot --samples 0 -j 2 \
	  --out $(PLOTS)/corners; \
	record $(PLOTS)/tt.log $(SIM) gm thd noise --corner tt --samples 0 -j 2 --out $(PLOTS)/tt; \
	record $(PLOTS)/model.log $(SIM) model --corner tt,slow_cold,fast_hot --samples 0 -j 2 \
	  --out $(PLOTS)/model; \
	record $(PLOTS)/trim.log $(SIM) trim --corner tt,slow_cold,fast_hot --samples 0 -j 3 \
	  --out $(PLOTS)/trim; \
	[ $$status -eq 0 ] || exit 1; \
	$(VENV)/bin/python scripts/plots.py --runs $(PLOTS)/corners $(PLOTS)/tt $(PLOTS)/model $(PLOTS)/trim --out doc

clean:
	rm -rf build
