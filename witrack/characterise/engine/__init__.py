"""The characterisation engine: what every bench shares and nothing else.

- `corners`: the one corner table (model section, temperature, supply, RC corner, uses);
- `settings`: the Liberty's slews, loads, thresholds and settling criterion;
- `models`: the kit's device models every deck loads;
- `ngspice`: the one runner (deck in, measurements out, one thread, its own run folder);
- `ports`: the one `.subckt` port reader; `expr`: the one Liberty-expression evaluator;
- `flop`: the roles of a flop's pins, read from its cell script;
- `floors`: tolerances derived from the simulator's settings;
- `pool`: the job pool (a local process pool, or any concurrent.futures executor).

The Liberty benches (`witrack.characterise.liberty`) and the proofs and studies
(`witrack.characterise.proofs`) use it; it uses neither, nor any view writer.
"""
