# Demo block: blocks/demo through ORFS (sky130hs layers) with the wt333 views, its sign-off
# (route DRC, Magic, KLayout, netgen LVS, OpenSTA at both corners) and the importance report.
# our Liberty at every corner of the table's use `liberty`: OpenSTA signs the block off at each
BLOCK_LIBS := $(foreach k,$(call corners,liberty),$(G)/lib/$(TGT)__$(k).lib)
BLOCK_SRC  := $(wildcard blocks/demo/*) blocks/wt333.mk blocks/flow.mk blocks/antenna.tcl verilog/maps/wt333_adders.v witrack/block.py

.PHONY: block
block: $(G)/reports/block.md $(G)/reports/importance.md

build/block/flow.json: $(BLOCK_SRC) $(G)/lef/wt333.lef $(G)/lef/wt333_site.lef $(G)/lib/wt333__tt_025C_1v80.lib $(call gds,$(TGT)) | $(STAMP)
	$(PY) -m witrack.block flow

# a failing check still writes the JSON (the tests read the verdicts); a tool failure writes none
build/block/signoff.json: build/block/flow.json $(BLOCK_LIBS) $(wildcard cells/*.cdl) $(SIGNOFF)
	$(PY) -m witrack.block signoff || test -f $@

$(G)/reports/block.md: build/block/signoff.json
	$(PY) -m witrack.block report --out $@

$(G)/reports/importance.md build/block/importance.png &: build/block/signoff.json witrack/importance.py $(G)/reports/compaction.md $(G)/lef/wt333.lef
	$(PY) -m witrack.importance --out $@ --plot build/block/importance.png

all: block
test: block
