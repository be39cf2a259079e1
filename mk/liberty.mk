# Liberty of the wt333 library at the kit corners tt_025C_1v80 and ss_100C_1v60, characterised
# with ngspice on the extracted netlists (witrack/characterise/liberty/characterise.py). One run writes both
# corners; inside it (cell, corner) jobs run in a process pool of min(nproc, make -jN,
# $WITRACK_JOBS) workers. The Verilog, the datasheets and the blocks read these fresh files;
# lib/ holds the committed copies (`make update` refreshes them after a deliberate change, and
# `make test` checks that they equal git's, see witrack/committed.py).

LIB_CORNERS := tt_025C_1v80 ss_100C_1v60
LIB_BUILT   := $(foreach k,$(LIB_CORNERS),$(G)/lib/$(TGT)__$(k).lib)
LIB_CODE    := $(addprefix witrack/characterise/,__init__.py liberty.py bench.py seqbench.py flop.py sizing.py floors.py ngspice.py) witrack/cells.py witrack/views.py

.PHONY: liberty
liberty: $(LIB_BUILT)

$(LIB_BUILT) &: $(foreach c,$(CELLS),build/$(TGT)/pex/$(TGT)__$(c).spice cells/$(c).py cells/$(c).cdl) $(G)/lef/$(TGT).lef $(LIB_CODE) | $(STAMP)
	$(PY) -m witrack.characterise.liberty --out $(G)/lib

all: liberty
test: liberty
