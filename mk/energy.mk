# Energy per transition and leakage (issue 5 item 6) and the wt333 datasheets (item 7).
# One ngspice run per cell x library x corner: build/energy/<lib>/<corner>/<cell>.json, then
# reports/energy.md from those results and the kit Liberty files.

# cells with logic (an output that depends on an input): not TAP/FILL (empty FUNCTION) nor
# TIEHI/TIELO (a constant); the report generator checks this list against the cell scripts
ENERGY_CELLS   := $(sort $(basename $(notdir $(shell grep -LE '^FUNCTION = \{(\}|"\w+": "[01]"\})' $(filter-out cells/_%,$(wildcard cells/*.py))))))
ENERGY_CORNERS := $(call corners,energy)
ENERGY_SRC     := witrack/characterise/proofs/energy.py $(NGSPICE) $(MODELS) $(PORTS) $(CORNER_TABLE) witrack/characterise/engine/flop.py witrack/characterise/engine/expr.py witrack/cells.py
ENERGY_RESULTS := $(foreach l,$(LIBS),$(foreach k,$(ENERGY_CORNERS),$(foreach c,$(ENERGY_CELLS),build/energy/$(l)/$(k)/$(c).json)))

.PHONY: energy

# extracted netlists with parasitic C of the source library (the top Makefile has wt333's)
build/$(SRC)/pex/$(SRC)__%.spice: build/$(SRC)/gds/$(SRC)__%.gds $(SIGNOFF)
	$(PY) -m witrack signoff pex --lib $(SRC) --cell $(SRC)__$*

define ENERGYRULE
build/energy/$(1)/$(2)/%.json: build/$(1)/pex/$(1)__%.spice cells/%.py $(ENERGY_SRC) | $(STAMP)
	@mkdir -p $$(@D)
	$$(PY) -m witrack.characterise.proofs.energy run --lib $(1) --cell $$* --corner $(2) --out $$@
endef
$(foreach l,$(LIBS),$(foreach k,$(ENERGY_CORNERS),$(eval $(call ENERGYRULE,$(l),$(k)))))

$(G)/reports/energy.md: $(ENERGY_RESULTS) witrack/characterise/proofs/energy_report.py witrack/characterise/engine/expr.py $(CORNER_TABLE) witrack/liberty.py
	$(PY) -m witrack.characterise.proofs.energy_report --out $@

energy: $(G)/reports/energy.md
all: energy
test: energy

# the extracted netlists are inputs other rules read too: keep them
.SECONDARY: $(foreach l,$(LIBS),$(foreach c,$(ENERGY_CELLS),build/$(l)/pex/$(l)__$(c).spice))

# ---- datasheets: one page per wt333 cell (reads our Liberty, LEF and the energy results) -------
# with its pictures beside it: the layout <cell>.svg, and <cell>_timing.svg (delay and internal
# energy against load) for a cell with logic, the ENERGY_CELLS test that the generator makes too
DS_FILES := $(foreach c,$(CELLS),$(G)/docs/datasheets/$(c).md $(G)/docs/datasheets/$(c).svg) \
            $(foreach c,$(ENERGY_CELLS),$(G)/docs/datasheets/$(c)_timing.svg)
DS_LIBS  := $(foreach k,$(call corners,liberty),$(G)/lib/$(TGT)__$(k).lib)
.PHONY: datasheets
datasheets: $(DS_FILES)
$(DS_FILES) &: $(DS_LIBS) $(G)/lef/$(TGT).lef $(G)/lef/$(TGT)_site.lef $(ENERGY_RESULTS) $(call gds,$(TGT)) \
               witrack/datasheets.py witrack/figures.py witrack/liberty.py witrack/characterise/proofs/energy_report.py $(CORNER_TABLE)
	$(PY) -m witrack.datasheets
all: datasheets
