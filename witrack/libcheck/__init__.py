"""The independent Liberty verifier (issue 20): it reads a Liberty file, derives every arc and
its sensitising states from the cell's function, ff and three_state groups, writes its own
experiments on a SPICE netlist of each cell (each circuit read once by an ngspice session and
rerun per experiment, spice.py) and compares what it measures with every entry type at
two points of every table. It imports nothing from witrack.characterise (tests/test_libcheck.py
reads its imports): a defect of the characteriser cannot repeat itself here.
"""
