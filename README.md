# witrack

```sh
make -j"$(nproc)"          # install (venv), build wt272 + wt333, sign both libraries off
make -j"$(nproc)" test     # the tests (after the same build); .ci/run calls this
```

witrack is a cell retargeter for SKY130 (sky130A). Our own delay-line, DCO and TDC cells are
drawn by klayout.db scripts on **wt272**, a 2.72 um template that abuts `sky130_fd_sc_hd`
(0.46 um site, met1 rails, li1 pins). A program moves them to **wt333**, a 3.33 um template in the
style of the kit's high-speed library with its own SITE (0.48 um, nine 0.37 um met1 tracks):
it rebuilds rails, wells and implants at the new height, stretches between the device rows,
then compacts horizontally on a constraint graph. Every cell of both libraries is signed off:
Magic `drc(full)` and the kit KLayout deck between taps and in an abutment array, netgen LVS
against one CDL written apart from the layout, a KLayout XOR against every kit cell of the same width, and a
markers check (areaid.standardc and prBoundary each one rectangle on the outline of whole sites
at the template height; every gate inside areaid.standardc and under the template's `vt_implant`
for its FET type, no other Vt implant).

Needs on the machine: `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `yosys`,
`iverilog` and `vvp`, `make`, `git`, `python3` (3.11), `$PDK_ROOT` with sky130A and `$FLOW_HOME`
(OpenROAD-flow-scripts' flow folder, with the sky130hs platform); `make` checks for each and names a
missing one. `.ci/run` installs the Debian package of any missing tool that Debian has (netgen-lvs,
klayout, ngspice, yosys, iverilog) and names the ones no package here provides (magic, OpenROAD,
OpenSTA, ORFS, the PDK). Python packages (klayout, networkx, PyYAML, numpy, matplotlib, pytest)
install into `.venv` from `pyproject.toml`.

Runs repeat on any machine: no limit is in seconds (flows stop at their iteration counts, searches
at their step counts), every ORFS design config includes `blocks/flow.mk` (OR_SEED, NUM_CORES,
the router's iteration limit), every parallel job writes a folder of its own, ngspice runs
single-threaded without any `.spiceinit`, every ngspice process takes one of make's job slots while it simulates (`witrack/jobslots.py`: under `make -jN` at most N simulations run at once in all, across every recipe, pool worker and thread; a recipe first uses the slot make gave it, shared by the workers its pool forks, then tokens of make's jobserver, each given back when its simulation ends, on an error too; the pools have as many workers as the CPUs the process may use, capped by `-jN` and `$WITRACK_JOBS`, and the slots decide how many simulate; outside make nothing is gated, under a plain `make` or where make did not hand its jobserver down simulations run one at a time, and a malformed jobserver value stops the run with one line naming it), and no committed file names a folder of this machine
(kit files read `$PDK_ROOT/...`); `witrack/repeatable.py` checks these in `make test`. Speed is
measured only by `make bench` (a clean clone of HEAD, `make -j2 test` on 2 CPUs, every recipe
timed; just before it, on the same 2 CPUs, 029cda2's independent verifier builds its json targets in a clone of its own; today's Liberty engine ee1d42a runs `make -j2 liberty` in a third clone, on 2 other CPUs at the same time where the machine allows 4, else first on the same 2): `reports/runtime.md`, and a row of `reports/unmet.md` for each target it misses. Bad
input (an unknown cell, a broken rule table, a missing tool or kit folder) stops a command with
one line naming the cause.

## Folders

| path | what |
|---|---|
| `rules/sky130.yaml` | the rule table: every width, spacing, enclosure, extension, by kit rule name; its `kit` block names, per rule, the kit statement that states it (sign-off KLayout deck, Magic tech file, or the kit's other KLayout deck), or `none` with the reason |
| `templates/` | `wt272.yaml`, `wt333.yaml`: height, site, tracks, rails, well/implant bands, device rows, device flavour (`vt_implant`: the Vt implant over each FET type's gates) |
| `cells/` | one klayout.db script (`<name>.py`) and one CDL written apart from the layout (`<name>.cdl`) per cell; drawings shared by several cells in `cells/_<name>/` (loaded with `witrack.cells.shared`) |
| `witrack/rules.py`, `witrack/kitfiles.py` | reads and validates the rule table (names the key and line of a bad value); `kit_check` sets every value beside the kit's own figure, read in place from `$PDK_ROOT` (`kitfiles.py`): a value looser than the kit (a max rule larger, an exact size different) fails `make verify` with the rule, both values and the kit file line; `reports/signoff.md` ends with the whole comparison |
| `witrack/template.py` | reads a template |
| `witrack/geometry.py` | kit layers and the drawing pieces: frame, device rows, gates, contacts, pins |
| `witrack/cells.py` | draws cell scripts into `build/<lib>/gds/<lib>__<name>.gds` |
| `witrack/retarget.py`, `witrack/compact.py` | the retargeter and its constraint-graph compactor |
| `witrack/views.py` | SITE LEFs and library LEFs (`lef/`), read from the layouts and the CDLs; each signal pin's ANTENNAGATEAREA / ANTENNADIFFAREA measured on the layout (the gate and source/drain diff its net reaches through li1, mcon, met1 and licons; `tests/test_antenna.py` checks every figure against KLayout's own net extraction) |
| `witrack/pin_access.py` | OpenROAD `pin_access` on every wt333 row cell (sky130hs tech LEF, our SITE and LEF; every met1-track alignment, N and FS): each signal pin must have an access point (`make pin_access`, part of `make`) |
| `witrack/characterise/` | ngspice characterisation in three parts. `engine/`: what every bench shares: the one corner table (`corners.py`: each corner's model section, temperature, supply, RC corner and uses; make reads a use's corners with `python3 -m witrack.characterise.engine.corners <use>`), the device models (`models.spice_setup`: every deck starts ngspice single-threaded with only the FET models of the kit section, read in place), the one ngspice runner (`ngspice.simulate`: deck in, measurements out), the one port reader (`ports.py`), the one Liberty-expression evaluator (`expr.py`), flop roles, the job pool, and the floors of the checks on simulated figures, derived from each deck's ngspice options, the corner's supply and the printed precision (`floors.py`: leakage below gmin x VDD / 2 is written as 0; a failing check names the cell, corner and state). `proofs/`: device-sizing study (`docs/sizing.md`), DCO and TDC proofs (`reports/dco.md`, `reports/tdc.md`) on the extracted wt333 cells at the corners of use `proof` (`tt_025C_1v80`, `ss_100C_1v60`), their sweeps split into decks by condition by a fixed split (the DCO one deck per corner and coarse setting, its four fine codes at both max steps; the TDC three decks per corner of interleaved CLK offsets), all run through one `ngspice.simulate_all` and merged into the same results; every transient starts from its own operating point, so the split moves no figure (the sizing study stays one deck per cell: its instances share one transient's time steps), energy per transition and leakage of both libraries' extracted cells beside the kit (`energy.py`, `energy_report.py` -> `reports/energy.md`), the logic check. `liberty/`: the Liberty: `characterise.py` (a cell at a corner is several jobs, each in a folder of its own, `<work>/<corner>/<cell>/<part>/`: a combinational cell's arcs of each output, its capacitance and leakage, each three-state output's enable and disable, its input-pin energies; a flop's timing sweep, combinational arcs, capacitance, leakage with input-pin energies, and the constraint searches of each constrained pin; they run largest first (transients x the cell's devices) on a local process pool or on a Dask scheduler whose workers share the repository: `python -m witrack.characterise.liberty --scheduler ADDRESS`; each job keeps its result under a hash of its inputs, so a rerun redoes only what changed, and a cell's jobs merge into `<work>/<corner>/<cell>/result.json`, which `make reference` and `make bench` read); its benches are swept decks (`engine/sweep.py`): one instance of the cell read once, and a control block that sets each table point with `alter` and runs a transient of its own, its largest step a tenth of the output transition the row predicts from its smaller loads (at most 20 ps), input ramps with a breakpoint every sixth, and the window ended in the run once the output has settled (doubled, in the same run or in a rerun, while its last quarter still draws); `arcsweep.py` (combinational arcs, one deck per output, each edge from the DC state of its input vector; condition screening), `trisweep.py` (three-state enable and disable), `pinsweep.py` (input-pin energy, net of the final state's static current), `bench.py` (the arcs of a function, the settle test, capacitance, leakage), `seqbench.py` and `searches.py` (flops; constraint searches start from a bracket their table neighbours predict), `reference.py` (a fixed set of entries re-simulated at a 0.5 ps step over the same windows: `make reference`, held within 1 % on delay and transition and 2 % on energy by `tests/test_reference.py`), `writer.py` (the Liberty text, from the results, the corner and the settings record `engine/settings.py`) |
| `witrack/libcheck/`, `reports/libcheck.md` | the independent Liberty check (`make libcheck`, part of `make`): it imports nothing from `witrack/characterise/`; it reads each Liberty file of `lib/`, derives every arc and its sensitising states from the cells' function, ff and three_state groups (`logic.py`, its own function reader), writes its own decks on the extracted netlists (`comb.py` arcs, `flop.py` clock, clear and constraint arcs, `static.py` leakage, pin capacitance and input-pin power, `tristate.py` enable and disable; `spice.py` its own models and sessions) at an edge point and an inner point of every table, and compares every entry within a stated tolerance per entry type (`checks.py`). Each circuit is read once: an ngspice session (`ngspice -n -p`) per circuit and job runs every experiment of the job as `alter`s and a transient of its own, its later rounds (an unsettled edge again, the next bracket of a constraint search) as reruns of the same circuit; a job is one part of a cell (a combinational arc, a flop's arcs, the constraints of one pin, the leakage states, the pin capacitances and input energies, the three-state arcs), the costliest first, in a folder of its own (`job.py`); the same code on kit hd cells against the kit's Liberty is its calibration. Entries out of tolerance are rows of `reports/unmet.md` (section `libcheck`) |
| `witrack/liberty.py`, `witrack/datasheets.py`, `witrack/figures.py` | small Liberty reader (kit and our files); datasheet pages `docs/datasheets/<cell>.md` with their pictures committed beside them, SVG written by our own code: `<cell>.svg` the layout (merged shapes per layer, pins named, a legend; from `build/wt333/gds/`) and, for a logic cell, `<cell>_timing.svg` delay and internal energy against load per input slew at tt and ss (from our Liberty) |
| `lib/` | `wt333__tt_025C_1v80.lib`, `wt333__ss_100C_1v60.lib`: NLDM Liberty from our own ngspice runs (`make liberty` characterises into `build/gen/lib/`, part of `make`; the tables' physics, OpenSTA/Yosys reading and a re-simulated arc per cell are checked by `tests/test_liberty.py`; power as in the kit's files: internal_power net of C x VDD^2 / 2 on every output edge, energy windows that end only once the edge has settled to 1 %, input-pin internal_power per state in which the pin switches no output, three-state pins with capacitance, leakage per state; the header states each convention; the tests check that no power row has a kink (the kit's hs tt file passes the same check) and rebuild one arc's energy from a transient of their own) |
| `witrack/verilog.py`, `witrack/liberty.py` | `verilog/wt333.v`: one module per cell (model from the cell script's FUNCTION/THREE_STATE/FLOP, ports in CDL order, power pins under `USE_POWER_PINS`), specify values read from `lib/wt333__tt_025C_1v80.lib` (`make verilog`) |
| `verilog/maps/wt333_adders.v` | the adder map for Yosys/ORFS (`ADDER_MAP_FILE`, applied after `extract_fa`): each `$fa` bit becomes `wt333__fa_1`, or `wt333__ha_1` when one input is the constant 0 (written apart from any generator; `tests/test_adder_map.py` synthesises an 8-bit adder with it and proves the netlist equal to a + b) |
| `witrack/characterise/proofs/logic.py` | extracted-vs-Verilog check: every cell's extracted netlist in ngspice vs its Verilog in Icarus, at the corners of use `logic` (`make logic` -> `build/logic/`, `reports/logic.md`) |
| `witrack/signoff/` | DRC (Magic, KLayout), extraction, LVS, XOR, markers (`markers.py`), tapped rows and arrays, report |
| `blocks/demo/` | the demo block (DCO, TDC, counter, readout in wt333 cells) and its ORFS config for PLATFORM sky130hs with our cells |
| `witrack/block.py` | runs ORFS on the demo block (under `build/block/`), signs it off (route DRC, Magic, KLayout, netgen LVS against the powered netlist + CDLs, OpenSTA at both corners, OpenROAD's antenna check after repair with our DIODE), writes `reports/block.md` |
| `blocks/wt333.mk` | the wt333 binding of an ORFS config on sky130hs (LEF, Liberty, GDS, SITE, TAP, FILL, TIE, DONT_USE; `ADDER_MAP_FILE`, the one place to name our adder map), included by every wt333 block |
| `blocks/tdcro/`, `witrack/synth.py` | the synthesized block (our RTL of a 32-tap TDC readout) through Yosys/ABC + ORFS with wt333 and with the kit's `sky130_fd_sc_hs` (read in place), each at the stated clock and again at the clock found by an OpenSTA bisection; the wt333 block's sign-off through `witrack/block.py`; `reports/synthesis.md` side by side with ratios (`make synth`, part of `make`) |
| `witrack/runtime.py`, `witrack/timed_shell.py`, `witrack/engines.py`, `reports/runtime.md` | `make bench`: wall and CPU seconds of every stage of `make test` from a clean clone on 2 CPUs, the Liberty per cell and corner, pytest per file; today's Liberty engine (`engines.BASELINE`, `make liberty` in a clean clone of it) against the new per stage and per job, run alongside on 2 other CPUs of the machine when it has 4 or more, else first on the same 2; the independent verifier of 029cda2 (`runtime.VERIFIER_BASELINE`: its verifier's json targets, read from its make database, in a clean clone on the tree's 2 CPUs just before the tree) against the new, per stage; the report names the CPUs of each run; and the speed targets (the whole check within 60 min and `.ci/run` within 45 min on 2 cores; the Liberty's CPU at most a quarter of today's; the verifier's CPU at most half of 029cda2's; the sizing study, the TDC proof and the retarget, whose limits timed tests once held); an unmet target becomes a row of the `bench` section of `reports/unmet.md` |
| `witrack/kit.py`, `witrack/repeatable.py`, `blocks/flow.mk` | where the kit and the flow lie (`$PDK_ROOT`, `$FLOW_HOME`, never a typed path) and how reports name kit files; the checks that runs repeat (no time limit, no machine path in a committed file, seeds and threads fixed in every flow config), each with a planted fault in `tests/test_repeatable.py` |
| `witrack/cli.py` | how every command ends: bad input is one line naming the cause and exit 1 |
| `witrack/unmet.py`, `reports/unmet.md` | the one list of unmet targets (issue, figure, target, measured, source): rows no generator writes plus generated sections (the synthesis targets, from the measured figures); `make test` prints it at its end |
| `witrack/release.py` | `make release`: refused, naming the rows, while `reports/unmet.md` has any; else `build/release/` (LEF, Liberty, Verilog, CDL, datasheets, merged GDS, `manifest.json` with SHA-256 of every file) |
| `witrack/importance.py` | cell use and importance (use x area) in the routed block, 80/20 comparison, importance-weighted compaction saving: `reports/importance.md`, plot `build/block/importance.png` |
| `reports/` | `signoff.md`, `compaction.md`, `dco.md`, `tdc.md`, `energy.md`, `logic.md`, `block.md`, `importance.md`, `synthesis.md` (generated, committed); `unmet.md` (rows no generator writes + generated sections) |
| `docs/sizing.md` | the sizing study and the library sizing rule (written by `make`) |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files from elsewhere |
| `docs/faults.md` | the fault catalogue: each kind of planted damage, the step of CI that stops it, the message, and the test that plants it on a copy |
| `build/` | everything generated (GDS, netlists, DRC databases): never committed |
| `witrack/committed.py` | committed generated files (`lef/`, `lib/`, `verilog/wt333.v`, `reports/*.md`, `docs/`): every generator writes `build/gen/<path>` and everything downstream reads that; `make update` copies a deliberate change over the committed files; `make test` compares each fresh file with git's committed version (`tests/test_committed.py`, naming the file and the first differing line), and `.ci/run` fails if the build changed the checkout |

Commands (inside the venv, or `.venv/bin/python -m witrack ...`):
`witrack build [CELL...] --template wt272`, `witrack lef LIB OUT`, `witrack site-lef LIB OUT`, `witrack retarget [CELL...] --from wt272 --to wt333
[--report reports/compaction.md]`, `python -m witrack.block {flow|signoff|report}`, `python -m witrack.importance`, `witrack signoff {tapped|drc_magic|drc_klayout|extract|pex|lvs|xor|markers|array|report} --lib LIB [--cell CELL]`.

## Adding a cell

1. Write `cells/<name>.py`: `SITES` (width on wt272), `KIT` (nearest kit cell, for comparisons)
   and `draw(c)`, using `c.frame()`, `c.gate_x()`, `c.fet_row()`, `c.gate()`, `c.poly_contact()`,
   `c.li()`, `c.to_rail()`, `c.pin()`. Take every number from `c.r[...]` (rule name) or `c.t`
   (template); `write` refuses shapes that come closer to an abutment edge than half their
   spacing rule.
2. Write `cells/<name>.cdl` apart from the layout: `.subckt <name> <pins> VGND VNB VPB VPWR`, devices as
   `X` instances of `sky130_fd_pr__nfet_01v8` / `sky130_fd_pr__pfet_01v8_hvt` with `W=` `L=`.
   The antenna cell DIODE is the one exception to FETs only: one `sky130_fd_pr__diode_pw2nd_05v5`
   from VNB to its pin, area and perimeter in um^2 / um (Magic's extraction is converted to
   these units), drawn with `c.diode()` under `areaid.diode`.
   Device widths are at least 0.42 um: Magic extracts narrower standard-cell devices as the
   `special_` models, which are not our devices.
   Sizes follow the library rule in `docs/sizing.md` (Wn 0.42; Wp 0.84, 0.67 for NAND parallel
   pull-ups); `tests/test_sizing.py` checks every CDL. An input that enters through a
   transmission gate needs a `*.PININFO` line so that the LEF calls it an input.
3. `make`: the cell is built, retargeted, signed off in both libraries and in both arrays, and
   appears in the reports and the LEFs under `build/gen/`; `make update` copies them over the
   committed views, which you commit with the cell. `make` fails if any check fails, including router pin
   access: the compactor keeps other nets' met1 off each li1 pin's via landing only where the
   source drawing already did, so draw every pin with at least one via row free of foreign met1
   (m1.2 beside a 0.23 um wide landing on the pin's track). Keep wt272 cells under
   about 14.5 um: the array puts a cell beside its own mirror with no tap between (LU.2/LU.3).
