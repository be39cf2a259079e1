# Test inputs we write

Every file here is written by this project for its tests (statement of work: inputs the project
writes itself live in `tests/cases/`; files taken from elsewhere would go to `tests/fixtures/`
with their origin, and there are none today: kit files are read in place from `$PDK_ROOT` and
`$FLOW_HOME`).

| file | used by | what |
|---|---|---|
| `add8.v` | `tests/test_adder_map.py` | an 8-bit adder: the flow's adder map must give 7 FA_1 and 1 HA_1, proven equal to a + b |
| `tdcro_tb.v` | `tests/test_synth.py` | testbench of `blocks/tdcro`: register file over the serial interface, six conversions, read-back; run on the RTL and on the routed wt333 netlist |
| `bench/today/`, `bench/new/`, `bench/*.recipes.jsonl` | `tests/test_runtime_engines.py` | two small `make bench` runs, today's Liberty engine and the new: each job's `char/<corner>/<cell>/result.json` as both engines write it (four timed jobs and an untimed tap cell), and each run's timing log as `witrack/timed_shell.py` writes it; the per-job ratios are 0.25, 1/3, 0.5 and 0.2, the jobs' total 71/230 and the Liberty stage's 90/300 |

Faults are planted on copies made inside the tests (`tmp_path`), never stored here.
