# Liberty of the wt333 library at the kit corners tt_025C_1v80 and ss_100C_1v60, characterised
# with ngspice on the extracted netlists (witrack/characterise/liberty.py). One run writes both
# corners; inside it (cell, corner) jobs run in a process pool of min(nproc, make -jN,
# $WITRACK_JOBS) workers. lib/ holds the committed copies: `make update-lib` refreshes them after
# a deliberate change, tests/test_liberty.py checks that they equal the fresh build.

LIB_CORNERS := tt_025C_1v80 ss_100C_1v60
LIB_BUILT   := $(foreach k,$(LIB_CORNERS),build/$(TGT)/lib/$(TGT)__$(k).lib)
LIB_CODE    := $(addprefix witrack/characterise/,__init__.py liberty.py bench.py seqbench.py sizing.py) witrack/cells.py witrack/views.py

.PHONY: liberty update-lib liberty-test
liberty: $(LIB_BUILT)

$(LIB_BUILT) &: $(foreach c,$(CELLS),build/$(TGT)/pex/$(TGT)__$(c).spice cells/$(c).py cells/$(c).cdl) lef/$(TGT).lef $(LIB_CODE) | $(STAMP)
	$(PY) -m witrack.characterise.liberty --out build/$(TGT)/lib

update-lib: $(LIB_BUILT)
	mkdir -p lib
	cp $(LIB_BUILT) lib/

# The committed lib/ files are CI's input (tests/test_liberty.py: cells, OpenSTA, Yosys, a
# re-simulated arc per cell within 10 %, a halved delay caught). A fresh characterisation takes
# about 80 CPU-minutes (flop benches), beyond the CI budget: it and the checks that need it
# (committed == fresh) or fail today (tests/liberty_checks.py) run by hand:
liberty-test: $(LIB_BUILT)
	$(PY) -m pytest -q tests/liberty_checks.py
