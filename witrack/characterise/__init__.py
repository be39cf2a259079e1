"""Circuit characterisation with ngspice, in three parts:

- `engine`: corners, settings, device models, the ngspice runner, ports, Liberty expressions,
  flop roles, simulator floors and the job pool, shared by every bench;
- `liberty`: the Liberty benches and writer (NLDM tables, power, constraints, leakage);
- `proofs`: the studies and proofs that run on the same engine: device sizing, DCO and TDC
  proofs, the energy study beside the kit, and the logic check of the extracted netlists.
"""
