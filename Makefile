PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hakea.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_BENCHES := thd phase loop noise function wakeup pd
BLOCK_BENCHES := ota_block ccii_block buf_block ls_block pd_block
PACKAGES := build/packages.stamp

.PHONY: check test tables layout typical corners mc blocks signoff clean

# Tests, tables, the drawn core and the whole sign-off, as CI runs them
check: test tables layout signoff

# The pinned Python packages, installed again only when requirements.txt changes
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

tables: $(PACKAGES)
	$(PYTHON) -m hakea.tables

# The drawn core: build/gds/CELL.gds and doc/layout_CELL.png
layout: $(PACKAGES)
	$(PYTHON) -m layout.draw

# The whole shifter at transistor level, typical corner
typical: $(PACKAGES) layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# Every macro bench at every corner, without mismatch
corners: $(PACKAGES) layout
	for bench in $(MACRO_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# The mismatch rows: phase bench, 30 fixed-seed samples at typical
mc: $(PACKAGES) layout
	$(SIGNOFF) sim $(CONFIG) phase --corner tt --samples 30

# Each block's own bench at every corner
blocks: $(PACKAGES) layout
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# Every configuration in signoff/, each to the end even when one fails
signoff: $(PACKAGES) layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec
