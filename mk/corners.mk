# The DCO and TDC proofs run at the corners of use `proof` in the corner table ($(CORNER_TABLE),
# listed by `$(call corners,proof)`), one deck per corner: their reports follow the table.
$(G)/reports/dco.md $(G)/reports/tdc.md: $(CORNER_TABLE)
