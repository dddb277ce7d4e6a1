# ankerbit -- 256-bit 8T SRAM macro on IHP SG13G2. Make targets of the project.
#
#   make typ      the main job: the whole-macro bench at the typical corner (signoff sim)
#   make check    what CI runs: build from source, the generated decks up to date, then
#                 `signoff run` whole on each configuration in signoff/, and the pending list
#   make netlist  the sequencer's kit-cell gate netlist (build/logic/ankerbit_seq.spice)
#   make decks    regenerate bench/macro.sp and bench/pdcur.sp from bench/gen_macro.py
#   make clean
#
# Targets of the specification not built yet (corners, mc, lsweep, layout, pex, model, logic,
# datasheet) are listed in signoff/pending.

SHELL    := /bin/bash
PYTHON   ?= python3
SIGNOFF  ?= signoff
export PDK_ROOT ?= /opt/pdk
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include flow/Makefile.logic

.PHONY: typ check decks decks-check clean

typ: netlist
	$(SIGNOFF) sim signoff/ankerbit.toml macro --corner typ

decks:
	$(PYTHON) bench/gen_macro.py

# the committed generated decks must equal what their generator writes now
decks-check:
	$(PYTHON) bench/gen_macro.py --check

check: netlist decks-check
	@set -o pipefail; rc=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c -j $$(nproc) || rc=1; \
	done; \
	echo "== signoff/pending (items not met or not built yet)"; \
	cat signoff/pending; \
	exit $$rc

clean:
	rm -rf build
