# Demo block: blocks/demo through ORFS (sky130hs layers) with the wt333 views, its sign-off
# (route DRC, Magic, KLayout, netgen LVS, OpenSTA at both corners) and the importance report.
# The block joins `all` and `test` once lib/ (branch liberty) has both corners and a flop
# (an `ff` group): before that synthesis cannot map the counter or find the TDC taps.
# tests/test_block.py uses the same condition (witrack.block.liberty_ready) and says so when
# it skips; from then on a missing block build fails the tests.
BLOCK_LIBS := lib/wt333__tt_025C_1v80.lib lib/wt333__ss_100C_1v60.lib
BLOCK_SRC  := $(wildcard blocks/demo/*) witrack/block.py

.PHONY: block
block: reports/block.md reports/importance.md

build/block/flow.json: $(BLOCK_SRC) lef/wt333.lef lef/wt333_site.lef lib/wt333__tt_025C_1v80.lib build/wt333/.retargeted | $(STAMP)
	$(PY) -m witrack.block flow

# a failing check still writes the JSON (the tests read the verdicts); a tool failure writes none
build/block/signoff.json: build/block/flow.json $(BLOCK_LIBS) $(wildcard cells/*.cdl) $(SIGNOFF)
	$(PY) -m witrack.block signoff || test -f $@

reports/block.md: build/block/signoff.json
	$(PY) -m witrack.block report --out $@

reports/importance.md build/block/importance.png &: build/block/signoff.json witrack/importance.py reports/compaction.md lef/wt333.lef
	$(PY) -m witrack.importance --out reports/importance.md --plot build/block/importance.png

BLOCK_READY := $(shell $(PY) -c "from witrack.block import liberty_ready; print(int(liberty_ready()))" 2>/dev/null)
ifeq ($(BLOCK_READY),1)
all: block
test: block
endif
