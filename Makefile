# witrack: build the wt272 source cells, retarget them to wt333, sign both libraries off.
# `make` installs, builds and signs off; `make test` runs the tests (after the same build).
# Every step writes real files under build/, so a rebuild redoes only what changed.

PY      := .venv/bin/python
# the tools the build and the tests run (.ci/run installs the Debian ones that are missing)
TOOLS   := magic netgen klayout ngspice openroad sta yosys iverilog vvp
STAMP   := .venv/.installed
CELLS   := $(sort $(basename $(notdir $(filter-out cells/_%,$(wildcard cells/*.py)))))
SHARED  := $(wildcard cells/_*/*.py)
SRC     := wt272
TGT     := wt333
LIBS    := $(SRC) $(TGT)
CHECKS  := tapped drc_magic drc_klayout lvs xor markers
CORE    := witrack/__init__.py witrack/rules.py witrack/template.py witrack/geometry.py rules/sky130.yaml
SIGNOFF := $(wildcard witrack/signoff/*.py)
# the one place that starts ngspice: every simulation's recipe depends on it
NGSPICE := witrack/characterise/engine/ngspice.py
# the one corner table: a rule whose output depends on a corner's fields depends on it, and every
# list of corners is read from it, `$(call corners,<use>)` (system python3: it reads only the
# table, and make reads the lists before `make install` made .venv)
CORNER_TABLE := witrack/characterise/engine/corners.py
corners = $(or $(shell python3 -m witrack.characterise.engine.corners $(1)),$(error $(CORNER_TABLE) gave no corners of use $(1)))
# the device models every deck loads, and the one port reader
MODELS  := witrack/characterise/engine/models.py
PORTS   := witrack/characterise/engine/ports.py
# committed files that the build generates are written here first (witrack/committed.py);
# `make update` copies them over the committed ones, and `make test` compares them with git's
G       := build/gen

gds      = $(foreach c,$(CELLS),build/$(1)/gds/$(1)__$(c).gds)
results  = $(foreach c,$(CELLS),$(foreach k,$(CHECKS),build/$(1)/signoff/$(1)__$(c)/$(k).json)) \
           build/$(1)/signoff/array/drc_magic.json build/$(1)/signoff/array/drc_klayout.json

.PHONY: all install cells views sizing dco tdc signoff verify generated test update bench clean
.DELETE_ON_ERROR:

all: verify

install: $(STAMP)
$(STAMP): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	$(PY) -m witrack.signoff.tools $(TOOLS)
	$(PY) -m witrack.kit
	touch $@

# ---- layouts -----------------------------------------------------------------------------
build/$(SRC)/gds/$(SRC)__%.gds: cells/%.py $(SHARED) $(CORE) witrack/cells.py templates/$(SRC).yaml | $(STAMP)
	$(PY) -m witrack build --template $(SRC) $*

# one run retargets every cell and writes the compaction report (per-cell times go to stdout)
$(call gds,$(TGT)) $(G)/reports/compaction.md &: $(call gds,$(SRC)) witrack/compact.py witrack/retarget.py templates/$(TGT).yaml
	$(PY) -m witrack retarget --from $(SRC) --to $(TGT) --report $(G)/reports/compaction.md

# ---- views -------------------------------------------------------------------------------
$(G)/lef/%_site.lef: templates/%.yaml witrack/views.py | $(STAMP)
	$(PY) -m witrack site-lef $* $@
$(foreach l,$(LIBS),$(eval $(G)/lef/$(l).lef: $(call gds,$(l)) $(wildcard cells/*.cdl) witrack/views.py ; $$(PY) -m witrack lef $(l) $$@))

# ---- device-sizing study (one ngspice run per cell) --------------------------------------
sizing: $(G)/docs/sizing.md
$(G)/docs/sizing.md: witrack/characterise/proofs/sizing.py $(NGSPICE) $(MODELS) $(PORTS) $(CORNER_TABLE) $(foreach c,inv_1 nand2_1,cells/$(c).cdl cells/$(c).py) | $(STAMP)
	$(PY) -m witrack.characterise.proofs.sizing --out $@

# ---- extracted netlists with parasitic C (simulation views) ------------------------------
build/$(TGT)/pex/$(TGT)__%.spice: build/$(TGT)/gds/$(TGT)__%.gds $(SIGNOFF)
	$(PY) -m witrack signoff pex --lib $(TGT) --cell $(TGT)__$*

# ---- DCO proof: ring of extracted wt333 cells, every control word at tt and ss -------------
DCO_CELLS := nand2_1 inv_1 dly_trim2 dly_coarse
dco: $(G)/reports/dco.md
$(G)/reports/dco.md: witrack/characterise/proofs/dco.py $(NGSPICE) $(MODELS) $(PORTS) witrack/characterise/engine/floors.py $(foreach c,$(DCO_CELLS),build/$(TGT)/pex/$(TGT)__$(c).spice) | $(STAMP)
	$(PY) -m witrack.characterise.proofs.dco --cached --out $@

# ---- TDC proof: 8-tap extracted TDC_TAP line swept against its sampling clock (tt, ss) ------
tdc: $(G)/reports/tdc.md
$(G)/reports/tdc.md: witrack/characterise/proofs/tdc.py witrack/characterise/proofs/sizing.py $(NGSPICE) $(MODELS) $(PORTS) witrack/characterise/engine/floors.py build/$(TGT)/pex/$(TGT)__tdc_tap.spice | $(STAMP)
	$(PY) -m witrack.characterise.proofs.tdc --lib $(TGT) --out $@

views: $(foreach l,$(LIBS),$(G)/lef/$(l)_site.lef $(G)/lef/$(l).lef)

cells: $(foreach l,$(LIBS),$(call gds,$(l)))

# ---- sign-off: one JSON per cell and check; a failing check still writes its JSON ---------
# (pattern rules with two targets would be grouped, so each check has its own rule)
define CHECKRULE
build/$(1)/signoff/$(1)__%/$(2).json: build/$(1)/gds/$(1)__%.gds build/$(1)/gds/$(1)__tap.gds $(3) $(SIGNOFF)
	$(PY) -m witrack signoff $(2) --lib $(1) --cell $(1)__$$* || test -f $$@
endef
define LIBRULES
$(foreach k,tapped drc_magic drc_klayout xor markers,$(eval $(call CHECKRULE,$(1),$(k),)))
$(eval $(call CHECKRULE,$(1),lvs,cells/%.cdl))
build/$(1)/signoff/array/%.json: $(call gds,$(1)) $(SIGNOFF)
	$(PY) -m witrack signoff $$* --lib $(1) --cell array || test -f $$@
endef
$(foreach l,$(LIBS),$(eval $(call LIBRULES,$(l))))

# (its last section compares the rule table with the kit files: witrack/rules.py, kitfiles.py)
$(G)/reports/signoff.md: $(foreach l,$(LIBS),$(call results,$(l))) rules/sky130.yaml witrack/rules.py witrack/kitfiles.py
	$(PY) -m witrack signoff report $(foreach l,$(LIBS),--lib $(l))

signoff: $(G)/reports/signoff.md $(G)/reports/compaction.md cells views sizing

# fails (after the report is written) if any check failed
verify: signoff
	$(PY) -m witrack.signoff.verify $(LIBS)

# everything that writes $(G)/ (the views and reports that are also committed)
generated: all dco tdc

# the unmet list (as this build writes it) is printed at the end, whatever pytest said
# (build/test/junit.xml: the counts .ci/run ends with, and the per-file times of `make bench`)
test: generated
	$(PY) -m pytest -q --junitxml=build/test/junit.xml; s=$$?; $(PY) -m witrack.unmet --file $(G)/reports/unmet.md; exit $$s

# reports/runtime.md and the bench rows of reports/unmet.md: the whole check from a clean clone of
# HEAD, timed stage by stage on 2 CPUs, against ee1d42a's Liberty and 029cda2's independent verifier,
# each run in a clean clone of its own (witrack/runtime.py); never part of `make` or `make test`
bench: | $(STAMP)
	$(PY) -m witrack.runtime

# a deliberate change to a generated view or report reaches the committed file only here
update: generated
	$(PY) -m witrack.committed update

clean:
	rm -rf build

# views, characterisation and the demo block add their rules here
include $(sort $(wildcard mk/*.mk))
