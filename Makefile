# heron-reuse: build, characterise and sign off every block.
#   make all    netlists, GDS, DRC, LVS, extraction, the corner box searched (sp and op
#               at its vertices, schematic), every bench of both views at the box's
#               worst cells and the typical, check,
#               gm/ID tables, the first milestone's hand analysis (printed) and the
#               spirals' own sign-off (make spirals)
#   make test   all + planted faults + the misses-list check + pytest (what CI runs)
#   make misses write MISSES.md from the whole build (then review and commit it)
#   make mc     fixed-seed Monte Carlo, MC_N (60) samples of every kind on both views
#               (build/<block>/mc_full.json; CI's short run is build/<block>/mc.json)
#   make box    the whole corner box (all 405 cells) of every block and its attempts, and
#               the enable step swept over every cell: writes docs/corner_box.md, the
#               report that CI's search of the vertices rests on (review and commit it)
# Every step is `python -m heron STEP BLOCK`; outputs go to build/<block>/ only.

export PDK := ihp-sg13g2
SHELL := /bin/bash
# klayout-pex needs Python 3.12+; Debian 13's /usr/bin/python3 is 3.13
PYTHON_BOOT ?= /usr/bin/python3
PY := .venv/bin/python
BLOCKS := c
NAME_c := lna_c
# designs whose spirals are signed off on their own first (python -m heron spirals KEY)
SPIRAL_KEYS := a

SRC := $(wildcard heron/*.py heron/*/*.py) spec/spec.toml
# the planted faults' patches (deliberate test bugs heron/faults.py applies to a copy of the tree)
FAULT_PATCHES := $(wildcard tests/cases/faults/*/*.patch)

.PHONY: all test check faults misses misscheck milestone venv clean gmid hand spirals mc box $(BLOCKS)
.DELETE_ON_ERROR:

all: $(BLOCKS) hand spirals

venv: .venv/ok
.venv/ok: requirements.txt
	$(PYTHON_BOOT) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

define BLOCK_RULES
build/$(1)/$(NAME_$(1)).spice build/$(1)/$(NAME_$(1)).cdl &: spec/sizing_$(1).toml $(SRC) | .venv/ok
	$(PY) -m heron netlist $(1)

build/$(1)/$(NAME_$(1)).gds: spec/sizing_$(1).toml $(SRC) | .venv/ok
	$(PY) -m heron gds $(1)

build/$(1)/drc.json: build/$(1)/$(NAME_$(1)).gds
	$(PY) -m heron drc $(1)

build/$(1)/lvs.json: build/$(1)/$(NAME_$(1)).gds build/$(1)/$(NAME_$(1)).cdl
	$(PY) -m heron lvs $(1)

build/$(1)/$(NAME_$(1)).pex.spice: build/$(1)/$(NAME_$(1)).gds
	$(PY) -m heron pex $(1)

# the corner box searched (spec [box] search: sp and op, schematic): per row its worst
# cell, value and failing count, and the cells every bench then runs at
build/$(1)/box.json: build/$(1)/$(NAME_$(1)).spice
	$(PY) -m heron box $(1)

build/$(1)/figures.json: build/$(1)/box.json build/$(1)/$(NAME_$(1)).spice build/$(1)/$(NAME_$(1)).pex.spice
	$(PY) -m heron sim $(1)

# the whole box, every cell, and the enable step swept over it (make box)
build/$(1)/box_full.json: build/$(1)/$(NAME_$(1)).spice $(wildcard spec/attempts/$(1)/*.toml)
	$(PY) -m heron box $(1) --all

build/$(1)/faults.json: build/$(1)/figures.json $(FAULT_PATCHES)
	$(PY) -m heron faults $(1)

# the short fixed-seed Monte Carlo CI runs (spec [montecarlo]: samples, ci_kinds; both views)
build/$(1)/mc.json: build/$(1)/figures.json
	$(PY) -m heron mc $(1)

# a block's out-of-reach record (spec/attempts/KEY/record.toml): its design attempts
# re-simulated at schematic level at every corner, the record held to their figures
build/$(1)/attempts.json: $(wildcard spec/attempts/$(1)/*.toml) $(SRC) | .venv/ok
	$(PY) -m heron attempts $(1)

$(1): build/$(1)/figures.json build/$(1)/drc.json build/$(1)/lvs.json build/$(1)/mc.json \
		$(if $(wildcard spec/attempts/$(1)/record.toml),build/$(1)/attempts.json)
	$(PY) -m heron check $(1)
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULES,$(b))))

faults: $(foreach b,$(BLOCKS),build/$(b)/faults.json)

box: $(foreach b,$(BLOCKS),build/$(b)/box_full.json)
	$(PY) -m heron boxreport

# More Monte Carlo than CI runs: MC_N samples of every kind (mismatch and process) on
# both views, printed and written to build/<block>/mc_full.json (make mc MC_N=200)
MC_N ?= 60
mc: $(foreach b,$(BLOCKS),build/$(b)/figures.json)
	for b in $(BLOCKS); do $(PY) -m heron mc $$b --samples $(MC_N) --kinds all --out build/$$b/mc_full.json || exit 1; done

# The spirals of a design, on their own: probe layout, DRC, LVS and coil check, extraction
# with the lumped models in the coils' place, the models' figures, the probe's faults
spirals: $(foreach k,$(SPIRAL_KEYS),build/$(k)/spirals.json)
build/%/spirals.json: spec/sizing_%.toml spec/sizing_spiral_probe.toml $(SRC) $(FAULT_PATCHES) | .venv/ok
	$(PY) -m heron spirals $*
# a failed sign-off keeps its record (its failures listed): make stops here, and the
# misses check refuses a built item that records failures until the cause is fixed
.PRECIOUS: build/%/spirals.json

# Device gm/ID tables (every spec corner; not part of `all`). GMID_ARGS=--short: 40 mV VGS step
GMID_ARGS ?=
gmid: build/gmid/tables.json
build/gmid/tables.json: heron/gmid.py spec/spec.toml | .venv/ok
	$(PY) -m heron gmid $(GMID_ARGS)

# The first milestone's hand analysis (needs C's simulated figures for its hand-vs-simulation table)
hand: build/hand/hand_analysis.md
build/hand/hand_analysis.md: build/gmid/tables.json build/c/figures.json spec/sizing_c.toml $(SRC) | .venv/ok
	$(PY) -m heron hand

# Copy the hand analysis's report and sizing files into the tree (then review and commit them).
milestone: build/hand/hand_analysis.md
	cp build/hand/hand_analysis.md docs/hand_analysis.md
	cp build/hand/sizing_a.toml build/hand/sizing_b.toml spec/

# Refresh MISSES.md from the whole build: every block's figures and faults, and
# every deliverable of spec/deliverables.toml (then review and commit it).
misses: all faults
	$(PY) -m heron misses

# Hold the committed MISSES.md to the build (out of date either way, or a figure worse).
misscheck: all faults
	$(PY) -m heron misses --check

# pytest runs even when the misses check fails, so one CI run shows both.
test: all faults
	status=0; $(PY) -m heron misses --check || status=1; $(PY) -m pytest -q tests || status=1; exit $$status

clean:
	rm -rf build
