# ============================================================================
# Makefile              MAIRA builds, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/maira.toml

.PHONY: all gmid vga test signoff thd-mismatch crossings clean

all: vga

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------
gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid

# ----------------------------------------------------------------------------
# Main job: gain and bandwidth at typical
# ----------------------------------------------------------------------------
vga:
	signoff sim $(CONFIG) ac --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Longer runs, outside CI
# ----------------------------------------------------------------------------
# THD of 30 mismatch samples at ss_cold. The log is kept, failures too.
thd-mismatch:
	mkdir -p doc/runs
	signoff sim $(CONFIG) thd --corner ss_cold --samples 30 --out build/thd-mismatch \
	  2>&1 | tee doc/runs/thd_mismatch_ss_cold.txt

# Shortest benches at the crossings of the ranges: slow-cold, fast-hot at
# 1.08 V, and fast-hot with slow passives.
crossings:
	mkdir -p doc/runs
	sh tools/crossings.sh 2>&1 | tee doc/runs/crossings.txt

clean:
	rm -rf build
