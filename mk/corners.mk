# DCO and TDC proofs run at the Liberty corners named in witrack/characterise/engine/corners.py
$(G)/reports/dco.md $(G)/reports/tdc.md: witrack/characterise/engine/corners.py
