# ============================================================================
# Makefile              MAIRA builds, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/maira.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid gds layout-png vga test signoff thd-mismatch crossings clean

all: vga

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------
gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid

# ----------------------------------------------------------------------------
# Layout of the transconductor core
# ----------------------------------------------------------------------------
gds:
	$(PYTHON) layout/maira_tc.py

layout-png: gds
	$(PYTHON) doc/layout_png.py

# ----------------------------------------------------------------------------
# Main job: gain and bandwidth at typical
# ----------------------------------------------------------------------------
vga:
	signoff sim $(CONFIG) ac --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk klayout

# Every configuration runs, also after a failed one, so that each verdict is
# printed.
test: deps gds
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

signoff: gds
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Longer runs, outside CI
# ----------------------------------------------------------------------------
# THD of 30 mismatch samples at ss_cold. The log is kept, failures too.
thd-mismatch:
	mkdir -p doc/runs
	echo "# Made by make thd-mismatch: thd at ss_cold, ctrl 0.75, 30 mismatch samples" > doc/runs/thd_mismatch_ss_cold.txt
	signoff sim $(CONFIG) thd --corner ss_cold --samples 30 --out build/thd-mismatch \
	  2>&1 | tee -a doc/runs/thd_mismatch_ss_cold.txt
	for run in build/thd-mismatch/spec/thd/ss_cold_sample_*; do \
	  echo "$${run##*/}: $$(tr '\n' ' ' < $$run/post.log)"; \
	done | sort -V >> doc/runs/thd_mismatch_ss_cold.txt

# Shortest benches at the crossings of the ranges: slow-cold, fast-hot at
# 1.08 V, and fast-hot with slow passives.
crossings:
	mkdir -p doc/runs
	echo "# Made by make crossings (tools/crossings.sh)" > doc/runs/crossings.txt
	sh tools/crossings.sh 2>&1 | tee -a doc/runs/crossings.txt

clean:
	rm -rf build
