# Liberty of the wt333 library at the corner table's Liberty corners, characterised with ngspice on
# the extracted netlists (witrack/characterise/liberty/). One run writes every corner; inside it
# the jobs of every (cell, corner) (`characterise.parts`) run, largest first, in a process pool of
# min(nproc, make -jN, $WITRACK_JOBS) workers, each ngspice run holding one of make's job slots
# (witrack/jobslots.py), or on a Dask scheduler (`python -m witrack.characterise.liberty
# --scheduler ADDRESS`). The Verilog, the
# datasheets and the blocks read these fresh files; lib/ holds the committed copies (`make update`
# refreshes them after a deliberate change, and `make test` checks that they equal git's, see
# witrack/committed.py).

LIB_CORNERS := $(call corners,liberty)
LIB_BUILT   := $(foreach k,$(LIB_CORNERS),$(G)/lib/$(TGT)__$(k).lib)
LIB_CODE    := $(wildcard witrack/characterise/engine/*.py witrack/characterise/liberty/*.py) witrack/cells.py witrack/views.py

.PHONY: liberty
liberty: $(LIB_BUILT)

$(LIB_BUILT) &: $(foreach c,$(CELLS),build/$(TGT)/pex/$(TGT)__$(c).spice cells/$(c).py cells/$(c).cdl) $(G)/lef/$(TGT).lef $(LIB_CODE) | $(STAMP)
	$(PY) -m witrack.characterise.liberty --out $(G)/lib

all: liberty
test: liberty

# The converged reference (witrack/characterise/liberty/reference.py): a fixed set of entries of
# each corner's fresh Liberty re-simulated at a 0.5 ps step over the windows the characterisation
# ended with; tests/test_reference.py holds the Liberty within its tolerances of it.
REF_OUT := $(foreach k,$(LIB_CORNERS),build/reference/$(k).json)
.PHONY: reference
reference: $(REF_OUT)
build/reference/%.json: $(LIB_BUILT) witrack/characterise/liberty/reference.py | $(STAMP)
	$(PY) -m witrack.characterise.liberty.reference --corner $* --out $@

test: $(REF_OUT)
