"""The Liberty of wt333 from our own ngspice runs: `characterise` (jobs: a cell at a corner),
`bench` (combinational, tri-state, capacitance, input-power and leakage benches), `seqbench`
(the flops), `windows` (energy windows fitted to each edge) and `writer` (the Liberty text)."""
