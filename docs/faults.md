# Fault catalogue

Damage a reviewer can plant, where CI (a clean checkout, `make`, `make test`, then
`git status --porcelain` in `.ci/run`) stops it, and the test that plants it on a copy and shows
the message. Every test runs in `make test`.

## Committed generated files (issue 15)

The build writes every generated view and report to `build/gen/<path>` and never into the tree;
`tests/test_committed.py` compares each with git's committed blob (not the work tree), and
`.ci/run` fails if the build changed the checkout.

| damage | caught by | message names | planted in |
|---|---|---|---|
| a LEF pin moved in `lef/wt333.lef` | `make test` | `lef/wt333.lef:<line>: committed 'RECT …', fresh 'RECT …'` | `tests/test_committed.py::test_a_moved_lef_pin_is_named_with_its_line` |
| an XOR turned XNOR in `verilog/wt333.v` | `make test` | `verilog/wt333.v:<line>` and the edited line | `tests/test_committed.py::test_an_xor_turned_xnor_in_the_verilog_is_named` |
| a hand edit of `reports/compaction.md` (and, before, its feed into `reports/importance.md`) | `make test`; importance reads `build/gen/reports/compaction.md` | `reports/compaction.md:<line>` | `tests/test_committed.py::test_an_edited_compaction_report_is_named` |
| a generated file of a removed cell left committed; a new generated file not committed | `make test` | the file, "stale" / "not committed" | `tests/test_committed.py::test_a_stale_and_an_uncommitted_file_are_named` |
| the work tree edited to equal the fresh file while git holds the damage | `make test` | the committed file | `tests/test_committed.py::test_the_work_tree_is_not_what_is_compared` |
| a build step that writes into the tree | `.ci/run` | `git status --porcelain` lines | `.ci/run` |

## Rule table against the kit (issue 15)

| damage | caught by | message names | planted in |
|---|---|---|---|
| `difftap.8` 0.18 -> 0.10 (a rule the KLayout deck does not state) | `make` (`verify`) | rule, both values, Magic tech file line | `tests/test_rules.py::test_lowered_difftap8_is_caught_by_the_magic_figure` |
| `m1.2` 0.14 -> 0.10 | `make` (`verify`) | rule, both values, deck line | `tests/test_rules.py::test_lowered_met1_spacing_is_caught` |
| `LU.2` raised above the kit's maximum | `make` (`verify`) | rule, both values | `tests/test_rules.py::test_latchup_distance_is_looser_when_larger` |
| a kit source in the table that names no kit statement | `make` (`verify`) | rule and line | `tests/test_rules.py::test_kit_source_naming_no_statement_fails_verify` |
| a missing, unknown, negative, off-grid or duplicate value | any command that loads the table | key and line | `tests/test_rules.py` (the first tests) |
| a value that breaks a cell | the cell script, nothing written | the rule | `tests/test_rules.py::test_cell_script_breaking_a_rule_is_refused_and_writes_nothing` |

## Markers and boundary (issue 15)

| damage | caught by | message names | planted in |
|---|---|---|---|
| `areaid.standardc` removed | `make` (`verify`, check `markers`) | cell, layer, "missing" | `tests/test_markers.py::test_areaid_standardc_removed` |
| `prBoundary` one grid step short on an edge; a second boundary shape; markers off the site grid | `make` (`verify`) | cell, layer, box vs outline | `tests/test_markers.py` |
| a pfet gate outside `hvtp`; a gate outside `areaid.standardc`; a gate under `lvtn` in a standard-Vt library | `make` (`verify`) | cell, gate box, layer | `tests/test_markers.py` |

## Simulated figures (issue 15)

| damage | caught by | message names | planted in |
|---|---|---|---|
| a leakage current flowing back into VPWR | `make liberty` | cell, corner, input state, current and the floor gmin x VDD / 2 | `tests/test_floors.py::test_current_back_into_vpwr_names_cell_corner_and_state` |
| solver residue of either sign (TIEHI, 2e-17 A) | written as 0, below the derived floor | | `tests/test_floors.py::test_residue_of_either_sign_is_written_as_zero` |
| a flop state that drifts while held | `make liberty` | cell, corner, state | `tests/test_floors.py::test_unsettled_flop_state_names_cell_corner_and_state` |
| a Liberty delay halved | `make test` | cell, arc, simulated vs Liberty | `tests/test_liberty.py` |

## Runs that repeat, and bad input (issue 18)

`witrack/repeatable.py` checks the committed tree in `make test`; `witrack/cli.py` ends every
command.

| damage | caught by | message names | planted in |
|---|---|---|---|
| a time limit in seconds (a subprocess's keyword, a tool's) | `make test` | file, line and the line | `tests/test_repeatable.py::test_a_planted_time_limit_is_refused` |
| a test that reads the wall clock (asserts on elapsed time) | `make test` | file and line | `tests/test_repeatable.py::test_a_test_timing_itself_is_refused` |
| a committed report with an absolute kit path | `make test` | file, line and the machine folder | `tests/test_repeatable.py::test_a_report_with_an_absolute_kit_path_is_refused` |
| code naming a kit folder this machine lacks | `make test` | file, line and the folder | `tests/test_repeatable.py::test_a_kit_folder_this_machine_lacks_is_refused` |
| a flow config without OR_SEED, without blocks/flow.mk, with NUM_CORES from `nproc` or the environment | `make test` | config and variable | `tests/test_repeatable.py` (the flow config tests) |
| a deck without `num_threads=1`, an ngspice command that reads `.spiceinit` | `make test` | deck kind / command | `tests/test_ngspice_runs.py` |
| an unknown cell, a rule that is no number, a kit folder that is not there, an unset $PDK_ROOT, a missing tool | the command itself: one line, exit 1 | cause, file and line | `tests/test_cli.py` |
| a speed target missed by `make bench`, 0.1 s past its limit (a ratio 0.001 past) | `make bench` writes a row of `reports/unmet.md`; `make release` refuses | figure, target, measured | `tests/test_runtime.py::test_each_target_is_met_at_its_limit_and_missed_just_past_it` |
| the engine targets just past their limits: the Liberty at 0.251 of today's CPU (0.250 passes; issue 35), `.ci/run` 45 min + 1 s (issue 19) | `make bench` writes a row of `reports/unmet.md` | figure, target, measured | `tests/test_runtime_engines.py` (the two target tests) |
| a (cell, corner) job that today's engine or the new one did not run | `make bench`: no report, one line | every such job and which engine lacks it | `tests/test_runtime_engines.py::test_a_job_one_engine_lacks_is_an_error_not_a_row_left_out` |
| a Dask scheduler address that is malformed or refuses the connection; `distributed` not installed | the command itself: one line, exit 1 | the address and the cause | `tests/test_pool.py` |
| a row written by hand into the bench section of `reports/unmet.md`; a `reports/runtime.md` whose verdict disagrees with the section | `make test` | the differing rows | `tests/test_runtime.py::test_a_bench_row_added_by_hand_or_a_report_that_disagrees_is_seen` |

## One characterisation engine (issues 19, 35)

| damage | caught by | message names | planted in |
|---|---|---|---|
| a corner row whose name disagrees with its section, temperature or supply (25.01 C, 1.81 V, ff for tt); an unknown corner, RC corner or use | the first import of the table (every bench, the Makefile's `$(call corners,...)`) | the corner, what the name says and what the row says | `tests/test_engine.py` |
| an arc window that has not settled (the settle check, 1 % past) | the Liberty: the same transient goes on to a window twice as long, at most 3 times; an edge that still fails the whole check runs again with its window doubled, at most 3 times, then one line naming the cell, corner and edges | the edges (arc, condition, slew, load, edge) | `tests/test_engine.py` (the check 1 % past each way; a window doubled 0, 1 and 3 times and no more) |
| a step that does not follow the predicted transition, or passes its cap (20 ps) or floor (0.1 ps) | `make test` | the predicted and the expected step | `tests/test_engine.py` (the prediction cases; 1 % each side of the cap and the floor) |
| a Liberty entry further than its tolerance from the converged (0.5 ps) reference: delay or transition 1 %, energy 2 %, constraint 1 % + 2 ps | `make test` (`make reference` re-simulates the fixed set) | cell, corner, arc, table, index, both values | `tests/test_reference.py` (each tolerance 1 % of itself past and inside, each side; one entry out among many; a missing result, Liberty or reference file) |
| a seeded constraint bracket that may not hold its boundary (no halving failed, or none passed) | the Liberty: the search runs again over the full bracket; over the full one, an error naming the search | kind, pin, table point | `tests/test_engine.py::test_a_bracket_holds_its_boundary_only_when_both_outcomes_were_seen` |

## The independent Liberty check (issue 20)

| gate | planted case that must fail (tests/test_libcheck.py) |
|---|---|
| the verifier imports nothing of witrack/characterise/ | a file importing `witrack.characterise.engine.expr` (followed through other modules) |
| every entry of every cell of every lib/ file re-simulated | an entry without a found figure is "not re-simulated" and fails the coverage test |
| delays, transitions, output and input-pin energy, capacitance, leakage, constraints, pulse widths within their tolerance | per entry type: the entry x2 and x0.5; rise and fall swapped (where they differ); the best state's figure for the worst (where states differ); 1.05 x the allowance each side of the found figure (0.95 x passes) |
| timing_sense equal to the function's and the simulated direction | the arc's sense swapped (positive <-> negative) |
| every entry out of tolerance is a row of reports/unmet.md | the generated `libcheck` section compared with the rows the verdicts give |
| bad input named | a header without nom_voltage; a netlist without the cell's subckt; broken function strings (`A &`, `(A | B`) |

Issue 36: each circuit read once, jobs per part (tests/test_libcheck_sessions.py).

| gate | planted case that must fail |
|---|---|
| a point run late in a session measures what it measures alone | four inverter edges of unequal slew and load run in one session and each in one of its own: every figure equal to the printed digit |
| every line and measurement belongs to an instance with an end time | a stray resistor, a measurement of no instance, an instance without its end: one line each |
| a circuit ngspice cannot read, a missing ngspice | a deck including a netlist that does not exist (the message names the session's log); PATH without ngspice |
| no .spiceinit read by a session | a planted .spiceinit in the session's folder that would print a marker |
| the parts of a cell split its entries | two jobs reporting the same entry: one line naming it |

## Cells and sign-off (earlier issues)

| damage | caught by | planted in |
|---|---|---|
| met1 spacing below m1.2 | Magic and KLayout DRC | `tests/test_signoff_faults.py::test_met1_spacing_fails_both_drc` |
| a missing contact, a cut inner node, swapped stack inputs | netgen LVS | `tests/test_signoff_faults.py`, `tests/test_cell_faults.py` |
| MUX2_1 select and data swapped; DLY_COARSE node cut; diode area or marker wrong | netgen LVS | `tests/test_cell_faults.py` |
| a LEF pin off its layout shape | `tests/test_views.py::test_moved_pin_is_caught` | |
| a cell wider than its kit twin without a row of `reports/unmet.md`, or a stale row | `tests/test_density.py` | |
