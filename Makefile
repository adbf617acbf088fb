PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hakea.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRACTED := hs_ota hs_ccii hs_dac hs_bias hs_ls hs_pd hs_buf
MACRO_BENCHES := thd phase loop noise function wakeup pd
BLOCK_BENCHES := ota_block ccii_block buf_block ls_block pd_block
PACKAGES := build/packages.stamp
CORES ?= 3
CROSSINGS := ss_cold,ff_hot_3v0,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
MACRO_CROSSINGS := ff_hot_3v0,ss_bcs_hot,ff_wcs_hot
THD_WORST := ss_hot
DRIFT_TEMPS := -40,-10,27,50,75,100,125
BEHAVIOUR_BENCHES := code_step overload en_toggle vddd_cycle

.PHONY: check test tables layout extract typical corners mc blocks crossings signoff model records drift behaviour datasheet clean

# Tests, tables, the drawn core and the whole sign-off, as CI runs them
check: test tables extract signoff

# The pinned Python packages, installed again only when requirements.txt changes
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

tables: $(PACKAGES)
	$(PYTHON) -m hakea.tables

# The drawn cells and the top: build/gds/CELL.gds, doc/layout_CELL.png and the top's abstract, build/lef/hakea_shift.lef
layout: $(PACKAGES)
	$(PYTHON) -m layout.draw
	$(PYTHON) -m layout.lef hakea_shift

# The drawn cells' extracted netlists with their parallel fingers merged and pre_layout=1, which the macro
# benches simulate (every drawn leaf that holds a transistor)
extract: $(PACKAGES) layout
	for cell in $(EXTRACTED); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) -m hakea.merge build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# The whole shifter at transistor level, typical corner
typical: $(PACKAGES) extract
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# Every macro bench at every corner, without mismatch
corners: $(PACKAGES) extract
	for bench in $(MACRO_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# The mismatch rows (phase bench, 30 samples at typical) and records (function, thd_short and thd benches,
# benches/mc.toml); thd_ratios prints the W copy's current ratios beside THD on the schematic
mc: $(PACKAGES) extract
	status=0; \
	$(SIGNOFF) sim $(CONFIG) phase --corner tt --samples 30 -j $(CORES) --out build/mc/phase || status=1; \
	$(SIGNOFF) sim benches/mc.toml function --corner tt --samples 30 -j $(CORES) --out build/mc/function || status=1; \
	$(SIGNOFF) sim benches/mc.toml thd_short --corner tt,$(THD_WORST) --samples 30 -j $(CORES) --out build/mc/thd_short || status=1; \
	$(SIGNOFF) sim benches/mc.toml thd_ratios --schematic --corner tt --samples 10 -j $(CORES) --out build/mc/thd_ratios || status=1; \
	$(SIGNOFF) sim benches/mc.toml thd --corner tt,$(THD_WORST) --samples 10 -j $(CORES) --out build/mc/thd || status=1; \
	exit $$status

# Each block's own bench at every corner; ota_block reads device probes, so it runs on the schematic
blocks: $(PACKAGES) extract
	$(SIGNOFF) sim $(CONFIG) ota_block --schematic --samples 0
	for bench in $(filter-out ota_block,$(BLOCK_BENCHES)); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# Each block's own bench at every crossing of the ranges, and the thd, phase and loop benches at the hot ones.
# benches/crossings.toml stays outside signoff/, so CI never runs it. ota_block runs on the schematic, as in blocks.
crossings: $(PACKAGES) extract
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml ota_block --schematic --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings/ota_schematic || status=1; \
	$(SIGNOFF) sim benches/crossings.toml $(filter-out ota_block,$(BLOCK_BENCHES)) --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim benches/crossings.toml thd phase loop --corner $(MACRO_CROSSINGS) --samples 0 -j $(CORES) --out build/crossings/macro || status=1; \
	exit $$status

# Every configuration in signoff/, each to the end even when one fails. The small ones run one core each
# beside the macro's, and their logs are printed after it.
signoff: $(PACKAGES) extract
	mkdir -p build/logs; status=0; pids=""; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j 1 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$pids; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# The model fitted at every corner, and its records: phase against code, THD against amplitude and code,
# output noise density (build/records)
model: $(PACKAGES) extract
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j $(CORES) --out build/records/runs
	$(PYTHON) -m hakea.records corners build/records/runs build/records

records: model

# Phase against temperature at fixed codes, transistors and model, at typical (build/drift)
drift: $(PACKAGES) extract
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=$(DRIFT_TEMPS) --samples 0 -j $(CORES) --out build/drift/runs
	$(PYTHON) -m hakea.records drift build/drift/runs build/drift

# Code steps, overload, EN and VDDD cycled while the carrier runs, at three corners (build/behaviour).
# benches/behaviour.toml stays outside signoff/, so CI never runs it.
behaviour: $(PACKAGES) extract
	status=0; \
	$(SIGNOFF) sim benches/behaviour.toml $(BEHAVIOUR_BENCHES) --corner tt,ss_hot,ff_cold --samples 0 -j $(CORES) --out build/behaviour || status=1; \
	$(PYTHON) -m hakea.behaviour summary build/behaviour || status=1; \
	exit $$status

# doc/datasheet.md and its plots from the last sign-off run, the model's records, the drift and the behaviour runs
datasheet: $(PACKAGES)
	$(PYTHON) -m hakea.datasheet

clean:
	rm -rf build spec
