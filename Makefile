PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hakea.toml
MACRO_BENCHES := thd phase loop noise function wakeup pd
BLOCK_BENCHES := ota_block ccii_block buf_block ls_block pd_block
PACKAGES := build/packages.stamp

.PHONY: check test tables typical corners mc blocks signoff clean

# Tests, tables and the whole sign-off, as CI runs them
check: test tables signoff

# The pinned Python packages, installed again only when requirements.txt changes
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

tables: $(PACKAGES)
	$(PYTHON) -m hakea.tables

# The whole shifter at transistor level, typical corner
typical: $(PACKAGES)
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# Every macro bench at every corner, without mismatch
corners: $(PACKAGES)
	for bench in $(MACRO_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# The mismatch rows: phase bench, 30 fixed-seed samples at typical
mc: $(PACKAGES)
	$(SIGNOFF) sim $(CONFIG) phase --corner tt --samples 30

# Each block's own bench at every corner
blocks: $(PACKAGES)
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

signoff: $(PACKAGES)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
