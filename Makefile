# ============================================================================
# Makefile              MAIRA builds, benches and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/maira.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps gmid gds layout-png model rtl flow dac-taps vga test signoff thd-mismatch crossings gain-law thd-level rejection thd-input plots clean

all: vga

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------
gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid

# ----------------------------------------------------------------------------
# Layouts of the drawn blocks
# ----------------------------------------------------------------------------
LAYOUTS := $(wildcard layout/maira_*.py)

gds:
	for script in $(LAYOUTS); do $(PYTHON) $$script || exit 1; done

layout-png: gds
	$(PYTHON) doc/layout_png.py

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
model: build/model/maira.osdi

build/model/maira.osdi: model/maira.va
	mkdir -p build/model
	openvaf model/maira.va -o $@

# ----------------------------------------------------------------------------
# Gain code logic
# ----------------------------------------------------------------------------
# The mixed bench runs this image in Icarus through d_cosim.
rtl: build/rtl/maira_ctrl.vvp

build/rtl/maira_ctrl.vvp: rtl/maira_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/maira_ctrl.sv

# The stock OpenROAD flow on maira_ctrl, as the flow bench runs it.
flow:
	$(PYTHON) benches/flow.py

# Tap positions of the DAC string from the gain law at tt. Rewrites the
# string of spice/maira_dac.spice and sizing/dac_taps.txt.
dac-taps:
	$(PYTHON) sizing/dac_taps.py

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
test: deps gds model rtl
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

signoff: gds model rtl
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

# Gain and bandwidth at tt over control and supply. The log is kept, failures
# too.
gain-law:
	mkdir -p doc/runs
	echo "# Made by make gain-law (tools/gain_law.sh)" > doc/runs/gain_law_vdd.txt
	sh tools/gain_law.sh >> doc/runs/gain_law_vdd.txt 2>&1; status=$$?; cat doc/runs/gain_law_vdd.txt; exit $$status

# THD at tt and maximum gain over output level. The log is kept, failures too.
thd-level:
	mkdir -p doc/runs
	echo "# Made by make thd-level (tools/thd_level.sh)" > doc/runs/thd_level_tt.txt
	sh tools/thd_level.sh >> doc/runs/thd_level_tt.txt 2>&1; status=$$?; cat doc/runs/thd_level_tt.txt; exit $$status

# THD against differential input level at ctrl 0.25, 0.5 and 0.75 at every
# corner, with the input range at each. The log is kept, failures too.
thd-input:
	$(PYTHON) tools/thd_input.py

# Supply and common-mode rejection at 10 kHz on 30 mismatch samples at tt and
# ss_cold, from a scratch copy of the configuration. The log is kept, failures
# too.
rejection:
	sh tools/rejection.sh "make rejection"

# Datasheet curves from the sign-off run folders and doc/runs.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
