# ============================================================================
# Makefile  tests, sign-off and the main receiver run
# ============================================================================

VENV          := .venv
PYTHON        ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER        ?= tt_1v80_27c
JOBS          ?= 4
GDS           := build/layout/amp.gds
CHAIN_OUT     := build/signoff/chain

# Every recipe and every command bench finds the environment's python3 first.
export PATH         := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: test unit signoff chain sim pattern venv layout layout-png crossings mismatch mismatch-record datasheet

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: unit layout signoff

unit: venv
	$(PYTHON) -m pytest -q

signoff: venv $(GDS)
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Main job: the receiver on the test frames at the typical corner
# ----------------------------------------------------------------------------
# signoff sim exits non-zero while any row is missed, so the target judges the
# run by its decoded frames and its plot instead. The plot replaces the
# committed one only once it has been drawn.
chain: venv $(GDS)
	@rm -f build/chain.png
	-ROUSELF_PLOT=$(CURDIR)/build/chain.png \
		signoff sim -j 2 --out $(CHAIN_OUT) signoff/rouself.toml chain chain_strong \
		--corner $(CORNER) --samples 0
	@for bench in chain chain_strong; do \
		echo "---- $$bench at $(CORNER) ----"; \
		grep -h "^code\|^decoded\|^bit_errors\|^toggles\|^width\|^wakes\|fell\|still high\|^time" \
			$(CHAIN_OUT)/spec/$$bench/$(CORNER)/command.log; \
	done
	@test -s build/chain.png
	cp build/chain.png doc/chain.png

# One bench at one corner while designing: make sim BENCH=amp_ac CORNER=ss_1v62_0c
sim: venv $(GDS)
	signoff sim signoff/rouself.toml $(BENCH) --corner $(CORNER) --samples 0

# The testbench envelope of the test frame is generated from its case file
pattern: venv
	$(PYTHON) -m rouself pattern-spice > benches/pattern.spice

# ----------------------------------------------------------------------------
# Amplifier layout
# ----------------------------------------------------------------------------
# A planted fault's build runs make layout in a copy, so the target itself
# leaves the environment alone.
layout:
	$(LAYOUT_PYTHON) layout/amp.py $(GDS)

$(GDS): $(wildcard layout/*.py) | venv
	$(LAYOUT_PYTHON) layout/amp.py $(GDS)

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/amp.gds doc/amp_layout.png

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# signoff run exits non-zero while a crossing misses a row; the record is
# written either way and keeps the failures.
crossings: venv layout
	$(PYTHON) scripts/crossings_config.py
	-signoff run -j $(JOBS) crossings/crossings.toml
	$(PYTHON) scripts/crossings_record.py build/signoff/crossings \
		"make crossings on commit $$(git rev-parse --short HEAD)"

# ----------------------------------------------------------------------------
# Offsets before and after trim, outside CI
# ----------------------------------------------------------------------------
# 100 mismatch samples of the block offsets, the nominal blocks at the three
# temperatures, and the ten transistor samples of threshold_mismatch, then
# the record that the model makes of them.
MISMATCH_SAMPLES ?= 100

mismatch: venv layout
	signoff sim -j $(JOBS) --samples $(MISMATCH_SAMPLES) --corner tt_1v80_27c \
		--out build/mismatch/offsets mismatch/mismatch.toml offsets
	signoff sim -j $(JOBS) --samples 0 --corner tt_1v80_27c --at temp=0,27,70 \
		--out build/mismatch/condition mismatch/mismatch.toml condition
	signoff sim -j $(JOBS) --samples 10 --corner tt_1v80_27c \
		--out build/mismatch/threshold signoff/rouself.toml threshold
	$(MAKE) mismatch-record

mismatch-record: venv
	$(PYTHON) scripts/mismatch_record.py build/mismatch \
		"make mismatch on commit $$(git rev-parse --short HEAD)"

# ----------------------------------------------------------------------------
# Datasheet curves and tables from a sign-off run
# ----------------------------------------------------------------------------
datasheet: venv
	@test -n "$(RUN)" || { echo "RUN must name the sign-off run in build/signoff/rouself" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py build/signoff/rouself "$(RUN)"
