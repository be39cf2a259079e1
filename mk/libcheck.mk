# The independent Liberty check (issue 20, witrack/libcheck/): every Liberty file in lib/ (each a
# library at a corner: a new corner or library is checked as soon as its file is committed),
# re-simulated on its library's extracted netlists by code that shares nothing with the
# characteriser; the same code on four kit hd cells against the kit's tt Liberty (calibration);
# reports/libcheck.md and the libcheck rows of reports/unmet.md.
LIBCHECK_SRC  := $(wildcard witrack/libcheck/*.py) witrack/liberty.py witrack/kit.py
LIBCHECK_LIBS := $(wildcard lib/*.lib)
LIBCHECK_OUT  := $(foreach f,$(LIBCHECK_LIBS),build/libcheck/$(basename $(notdir $(f))).json)
LIBCHECK_KIT  := build/libcheck/kit_hd__tt_025C_1v80.json
KIT_HD        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_CELLS     := $(foreach c,inv_1 nand2_1 dfxtp_1 einvp_1,sky130_fd_sc_hd__$(c))
comma := ,
empty :=
space := $(empty) $(empty)
# the library a Liberty file belongs to: the name before "__"
libof = $(firstword $(subst __, ,$(1)))

.PHONY: libcheck
libcheck: $(G)/reports/libcheck.md

define LIBCHECKRULE
build/libcheck/$(1).json: lib/$(1).lib $(foreach c,$(CELLS),build/$(call libof,$(1))/pex/$(call libof,$(1))__$(c).spice) $(LIBCHECK_SRC) | $(STAMP)
	$$(PY) -m witrack.libcheck run --liberty lib/$(1).lib --netlists build/$(call libof,$(1))/pex --out $$@ --work build/libcheck/$(1)
endef
$(foreach f,$(LIBCHECK_LIBS),$(eval $(call LIBCHECKRULE,$(basename $(notdir $(f))))))

$(LIBCHECK_KIT): $(LIBCHECK_SRC) $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(KIT_HD)/spice/sky130_fd_sc_hd.spice | $(STAMP)
	$(PY) -m witrack.libcheck run --liberty $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --netlists $(KIT_HD)/spice/sky130_fd_sc_hd.spice --cells $(subst $(space),$(comma),$(KIT_CELLS)) --partial --out $@ --work build/libcheck/kit

# rewrites the libcheck section of the unmet list the synthesis report wrote (mk/synth.mk)
$(G)/reports/libcheck.md: $(LIBCHECK_OUT) $(LIBCHECK_KIT) $(G)/reports/unmet.md witrack/unmet.py
	$(PY) -m witrack.libcheck report --results $(LIBCHECK_OUT) --kit $(LIBCHECK_KIT) --out $@ --unmet $(G)/reports/unmet.md

all: $(G)/reports/libcheck.md
test: $(G)/reports/libcheck.md
