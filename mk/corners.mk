# DCO and TDC proofs run at the Liberty corners named in witrack/characterise/corners.py
reports/dco.md reports/tdc.md: witrack/characterise/corners.py
