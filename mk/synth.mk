# The synthesized block (blocks/tdcro, issue 12): Yosys/ABC + ORFS on sky130hs with the wt333
# cells and with the kit's sky130_fd_sc_hs, two flow runs each (stated clock, clock search),
# the wt333 block's sign-off, reports/synthesis.md and the synthesis rows of reports/unmet.md.
SYNTH_SRC := $(wildcard blocks/tdcro/*) blocks/wt333.mk blocks/flow.mk blocks/antenna.tcl verilog/maps/wt333_adders.v witrack/synth.py witrack/block.py

.PHONY: synth
synth: $(G)/reports/synthesis.md

build/synth/wt333/result.json: $(SYNTH_SRC) $(G)/lef/wt333.lef $(G)/lef/wt333_site.lef $(BLOCK_LIBS) $(call gds,$(TGT)) | $(STAMP)
	$(PY) -m witrack.synth run --lib wt333

build/synth/hs/result.json: $(SYNTH_SRC) | $(STAMP)
	$(PY) -m witrack.synth run --lib hs

# a failing check still writes the JSON (the tests read the verdicts); a tool failure writes none
build/synth/wt333/stated/signoff.json: build/synth/wt333/result.json $(BLOCK_LIBS) $(wildcard cells/*.cdl) $(SIGNOFF)
	$(PY) -m witrack.synth signoff || test -f $@

# also writes $(G)/reports/unmet.md: the committed list (the integrator's rows are its source)
# with its generated synthesis section rewritten from these figures
$(G)/reports/synthesis.md $(G)/reports/unmet.md &: build/synth/wt333/result.json build/synth/hs/result.json build/synth/wt333/stated/signoff.json witrack/unmet.py reports/unmet.md
	$(PY) -m witrack.synth report

all: $(G)/reports/synthesis.md
test: $(G)/reports/synthesis.md
