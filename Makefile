# irradcell: every job of the project. Output goes to build/ (git-ignored).
SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    ?= $(ROOT)/build
export TCLLIBPATH := $(ROOT)/tcl
export BUILD
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLDIR  ?= $(ROOT)/cells
B        ?= all
# The kit: PDK=ihp-sg13g2 switches cells, signoff, faults, analysis and the
# mirror benches to IHP SG13G2 (lib/kit.tcl reads PDK; unset = sky130A).
# lib/kit.tcl is asked here, once, before any target: it holds the list of
# kits, so an unknown PDK stops every target by name with its message and
# nothing is written (a per-recipe check would let a target without it, or
# a prerequisite run in parallel, start first).
export PDK
KIT      := $(shell PDK="$(PDK)" tclsh $(ROOT)/lib/kit.tcl 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(KIT))
endif
SG13     := $(filter ihp-sg13g2,$(KIT))
KLAYOUT_FLOW := tclsh $(ROOT)/flow/klayout/signoff.tcl

.PHONY: all cells signoff report pictures test drc lvs pex kdrc analysis bench yield faults ringcheck eltcheck enclosed release check-env clean pexcheck benchmark \
        cace cace-venv cace-yaml liberty gds macro macro-venv xcheck

# make: regenerate the cells, sign them off (DRC, LVS), then the rest of the
# sign-off (ring checks, R+C extraction, every bench before and after layout,
# CI yield) ending in the summary of every spec row; writes docs/curmon.md.
ifeq ($(SG13),)
all: cells signoff report
else
all: cells signoff
endif

ifeq ($(SG13),)
check-env:
	@test -n "$(PDK_ROOT)" || { echo "ERROR: PDK_ROOT is not set"; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || { echo "ERROR: no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 2; }
	@for t in magic netgen xschem ngspice tclsh; do command -v $$t >/dev/null || { echo "ERROR: $$t not on PATH"; exit 2; }; done
else
check-env:
	@test -n "$(PDK_ROOT)" || { echo "ERROR: PDK_ROOT is not set"; exit 2; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout" || { echo "ERROR: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 2; }
	@for t in ngspice tclsh; do command -v $$t >/dev/null || { echo "ERROR: $$t not on PATH"; exit 2; }; done
endif

# Regenerate the committed cells from cells/recipe.tcl (PDK=ihp-sg13g2: drawn
# with klayout.db, GDS in build/ihp-sg13g2/cells, netlists in cells/ihp-sg13g2).
ifeq ($(SG13),)
cells: check-env
	@mkdir -p $(BUILD)/log
	@CELLOUT=$(CELLDIR) IRC_ROOT=$(ROOT) $(MAGIC) $(ROOT)/flow/build_cells.tcl </dev/null >$(BUILD)/log/cells.log 2>&1 \
	  || { tail -20 $(BUILD)/log/cells.log; exit 1; }
	@echo "cells regenerated in $(CELLDIR)"

signoff: check-env
	@tclsh flow/signoff.tcl all $(CELLDIR)
else
cells: check-env
	@$(KLAYOUT_FLOW) cells

signoff: check-env
	@$(KLAYOUT_FLOW) signoff $(CELL)
endif

report: check-env
	@FORM=$(FORM) tclsh flow/report.tcl $(CELLDIR)

pictures: check-env
	@tclsh flow/pictures.tcl $(CELLDIR)

# The one-cell targets: CELL=name, a cell of CELLDIR (default cells/; set
# CELLDIR=/path to check one's own cells).
need-cell = @test -n "$(CELL)" || { echo "ERROR: make $@ needs CELL=name, a cell in CELLDIR=$(CELLDIR) (e.g. make $@ CELL=mir4; CELLDIR=/path/to/your/cells for your own)"; exit 2; }

ifeq ($(SG13),)
drc: check-env
	$(need-cell)
	@tclsh flow/signoff.tcl drc $(CELL) $(CELLDIR)
lvs: check-env
	$(need-cell)
	@tclsh flow/signoff.tcl lvs $(CELL) $(CELLDIR)
pex: check-env
	$(need-cell)
	@tclsh flow/signoff.tcl pex $(CELL) $(CELLDIR)

kdrc: check-env
	$(need-cell)
	@tclsh flow/kdrc.tcl $(CELL) $(CELLDIR)

ringcheck: check-env
	$(need-cell)
	@tclsh flow/ringcheck.tcl $(CELL) $(CELLDIR)
else
# SG13G2: one cell's DRC, LVS and ring check are its sign-off (the kit's
# decks); extraction and the SKY130 deck are not on this kit.
drc lvs ringcheck: check-env
	$(need-cell)
	@$(KLAYOUT_FLOW) signoff $(CELL)
pex kdrc:
	@echo "ERROR: make $@ is not on PDK=$(PDK) (issue 17): use make signoff PDK=$(PDK) [CELL=x]"; exit 2
endif

# The inner/outer check of an enclosed pair (netgen cannot see it).
eltcheck: check-env
	$(need-cell)
	@tclsh flow/eltcheck.tcl $(CELL) $(CELLDIR)

# The enclosed-gate experiment (issue 16): its variants built under
# build/enclosed/cells (never cells/), signed off on both DRC decks, LVS and
# the inner/outer check; the W_eff analysis; the bench (FULL=1: full form)
# and the report (FULL=1: docs/enclosed-gate.md, else its copy in build/).
enclosed: check-env
	@tclsh flow/enclosed.tcl build
	@tclsh flow/enclosed.tcl signoff
	@tclsh analysis/elt_weff.tcl
	@tclsh bench/run.tcl enclosed $(if $(FULL),full,short)
	@tclsh flow/enclosed.tcl doc $(if $(FULL),full,short)

analysis: check-env
	@tclsh analysis/run.tcl

bench: check-env
	@PEX=$(PEX) tclsh bench/run.tcl $(B) $(if $(FULL),full,short)

yield: check-env
	@PEX=$(PEX) tclsh bench/yield.tcl $(if $(RUN),-run $(RUN),-n $(or $(N),500)) $(if $(PEX),-pex) $(if $(PROCESS),-process) $(if $(SPEC),-spec $(SPEC))

# make pexcheck: the reduced R+C netlist of curmon against the full one
# (trip, drop, delay at typical and ss -40 C 1.08 V); writes docs/pexcheck.md.
pexcheck: check-env
	@tclsh bench/pexcheck.tcl -doc

# make benchmark [OLD="drop delay trip yield"] [N=40]: times every stage,
# old settings beside new for OLD; writes docs/benchmark.md (a report, not a test).
benchmark: check-env
	@tclsh flow/benchmark.tcl $(if $(OLD),-old "$(OLD)") $(if $(N),-n $(N))

# make xcheck [FULL=1] [STAGE=pre|post|both] [DOC=1]: every Liberty entry and
# every headline figure of curmon measured again by decks written for the
# check alone (xcheck/decks/) and held to the committed figure
# (xcheck/checks.tcl); short form (CI) by default, FULL=1 every condition;
# DOC=1 writes docs/xcheck.md. SKY130 only (curmon on SG13G2 is issue 17).
ifeq ($(SG13),)
xcheck: check-env
	@tclsh xcheck/xcheck.tcl -form $(if $(FULL),full,short) -stage $(or $(STAGE),both) $(if $(DOC),-doc 1)
else
xcheck:
	@echo "ERROR: make xcheck is not on PDK=$(PDK): curmon is not built on it yet (issue 17)"; exit 2
endif

ifeq ($(SG13),)
faults: check-env
	@tclsh flow/faults.tcl
else
faults: check-env
	@$(KLAYOUT_FLOW) faults
endif

test: check-env
	@$(MAKE) --no-print-directory cace-venv || echo "cace-venv: CACE could not be installed (t_cace will FAIL)"
	@tclsh tests/run.tcl $(T)

# CACE (PyPI cace, the version below) in a venv under build/: make cace-venv
# installs it when missing (about 30 s from PyPI); the stamp names the version.
CACE_VERSION := 2.13.0
CACE_VENV    := $(BUILD)/venv-cace
$(CACE_VENV)/.cace-$(CACE_VERSION):
	@rm -rf $(CACE_VENV)
	@python3 -m venv $(CACE_VENV)
	@$(CACE_VENV)/bin/pip install -q cace==$(CACE_VERSION)
	@touch $@
	@echo "CACE $(CACE_VERSION) installed in $(CACE_VENV)"
cace-venv: $(CACE_VENV)/.cace-$(CACE_VERSION)

# make cace: CACE runs cace/mir4.yaml and cace/curmon.yaml headless on the
# schematic and on the extracted layout (D=mir4|curmon, SRC=schematic|rcx|pex|both,
# P="params"); datasheets in build/cace/<design>/doc/, CACE beside our benches in
# build/cace/compare.md. make cace-yaml rewrites the datasheets from the spec and benches.
cace: check-env cace-venv
	@tclsh flow/cace.tcl -design $(or $(D),all) -source $(or $(SRC),both) $(if $(P),-p "$(P)") $(if $(FORM),-form $(FORM)) ; rc=$$?; \
	  tclsh flow/cace_compare.tcl; exit $$rc
cace-yaml: check-env
	@tclsh flow/cace_yaml.tcl

# make liberty: cells/curmon.lib (tt) and curmon_ss.lib / curmon_ff.lib measured by ngspice.
liberty: check-env
	@tclsh flow/liberty.tcl

# make macro: the chip-level integration test (flow/macro.tcl): macro/curmon_chip.v through
# librelane (PyPI, pinned below, in build/venv-librelane; later versions fail at their first
# timing step here) with curmon as a hard macro; report in build/macro/report.md (DOC=1: docs/macro.md).
LIBRELANE_VERSION := 3.0.12
LL_VENV := $(BUILD)/venv-librelane
$(LL_VENV)/.librelane-$(LIBRELANE_VERSION):
	@rm -rf $(LL_VENV)
	@python3 -m venv $(LL_VENV)
	@$(LL_VENV)/bin/pip install -q librelane==$(LIBRELANE_VERSION)
	@touch $@
	@echo "librelane $(LIBRELANE_VERSION) installed in $(LL_VENV)"
macro-venv: $(LL_VENV)/.librelane-$(LIBRELANE_VERSION)
macro: check-env macro-venv gds
	@tclsh flow/macro.tcl $(if $(DOC),-doc 1)

# make gds: the GDS of curmon (CELL=x for another cell) in build/gds/.
gds: check-env
	@mkdir -p $(BUILD)/gds $(BUILD)/log
	@tclsh flow/gds.tcl $(or $(CELL),curmon) $(CELLDIR)

# make release V=x.y: tags vX.Y only when the list of figures not yet met is
# empty, the tree is clean and CI passed on this commit (flow/release.tcl).
release:
	@tclsh flow/release.tcl $(V)

clean:
	rm -rf $(BUILD)
