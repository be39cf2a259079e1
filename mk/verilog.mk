# Verilog view (verilog/wt333.v, committed) and the extracted-vs-Verilog logic check.
# The Verilog's specify values come from the committed tt Liberty; the logic check runs one
# ngspice process per cell and corner (build/logic/<corner>/<cell>.json), so make -j spreads it.

VERILOG_LIBERTY := $(G)/lib/$(TGT)__tt_025C_1v80.lib
LOGIC_CORNERS   := $(call corners,logic)
LOGIC_JSON      := $(foreach k,$(LOGIC_CORNERS),$(foreach c,$(CELLS),build/logic/$(k)/$(c).json))

.PHONY: verilog logic

verilog: $(G)/verilog/$(TGT).v
$(G)/verilog/$(TGT).v: $(VERILOG_LIBERTY) witrack/verilog.py witrack/liberty.py witrack/cells.py $(wildcard cells/*.py) $(wildcard cells/*.cdl) | $(STAMP)
	$(PY) -m witrack.verilog --lib $(TGT) --liberty $< --out $@

# a logic mismatch still writes its JSON (and fails in the report's test); a tool error fails here
define LOGICRULE
build/logic/$(1)/%.json: build/$(TGT)/pex/$(TGT)__%.spice $(G)/verilog/$(TGT).v witrack/characterise/proofs/logic.py witrack/characterise/engine/flop.py $(NGSPICE) $(MODELS) $(PORTS) $(CORNER_TABLE) cells/%.py cells/%.cdl | $(STAMP)
	$$(PY) -m witrack.characterise.proofs.logic run --cell $$* --corner $(1)
endef
$(foreach k,$(LOGIC_CORNERS),$(eval $(call LOGICRULE,$(k))))

logic: $(G)/reports/logic.md
$(G)/reports/logic.md: $(LOGIC_JSON) witrack/characterise/proofs/logic.py $(CORNER_TABLE)
	$(PY) -m witrack.characterise.proofs.logic report --out $@

all: $(G)/verilog/$(TGT).v $(G)/reports/logic.md
test: $(G)/reports/logic.md
