# Unmet figures

The one list of every target of an issue that is not met yet: figure, target, measured value,
and where the figure comes from. `make test` prints it at its end; `make release` refuses while
any row stands here, and names the rows. Nothing else may stand in for a row: no skipped or
expected-to-fail test, no loosened limit.

Every table of this file has the columns below, and every row of any table counts
(witrack/unmet.py reads them). Rows that no generator writes stand in the
first table: every target of an issue not met, and every cell, view, corner, proof or fault of the
product not built yet, so that the list is empty only when all are. A section between `<!-- begin generated: NAME -->` and `<!-- end generated: NAME -->`
is written by its generator from measured figures (never edit inside it: the next `make`
rewrites it); the rest of the file is kept as it is.

## Written by hand

| issue | figure | target | measured | source |
|---|---|---|---|---|
| 25 | width of wt272__dff_1 in sites | <= 16 (hd dfxtp_1) | 21 sites | cells/_flop gate matrix (one poly-contact row, 26 devices); no rule forces it: a denser flop drawing is open |
| 25 | width of wt272__dffr_1 in sites | <= 20 (hd dfrtp_1) | 26 sites | cells/_flop gate matrix (32 devices); no rule forces it: a denser flop drawing is open |
| 25 | width of wt272__edff_1 in sites | <= 24 (hd edfxtp_1) | 27 sites | cells/_flop gate matrix (34 devices); no rule forces it: a denser flop drawing is open |
| 25 | width of wt333__dff_1 in sites | <= 17 (hs dfxtp_1) | 21 sites | retarget of wt272__dff_1 (reports/compaction.md); follows the wt272 drawing |
| 25 | width of wt333__dffr_1 in sites | <= 23 (hs dfrtp_1) | 25 sites | retarget of wt272__dffr_1 (reports/compaction.md); follows the wt272 drawing |
| 24 | wt333 Liberty corners committed, each passing every Liberty check | 5 (ff_n40C_1v95, tt_025C_1v80, tt_100C_1v80, ss_100C_1v60, ss_n40C_1v60) | 2 (tt_025C_1v80, ss_100C_1v60) | lib/; the three more corners are not built (issue 24, not started); the engine they waited for now costs 0.2461 of ee1d42a's CPU (reports/runtime.md) |
| 21 | our Liberty header states the conventions its benches use | header and benches agree | the header says an output's internal_power is energy "drawn from VPWR" and leakage "VDD x VPWR current", but the benches sense VPWR + VPB on one source (the nwell; without it NAND2_1 leakage reads 250x low); the input-pin energy windows now settle net of the static current (the issue 35 row below holds what still moves) | lib/*.lib header; measured by witrack/libcheck/static.py (issue 20) |
| 35 | input-pin internal_power independent of its energy window | an entry that does not move when its window grows past the one that settled | net of the final state's DC current, most entries hold still; where the edge leaves a node to drift to its DC level through off devices the entry grows about 2 % per doubling of the window (AOI22_1 B2 falling with A1&A2&B1 at ss_100C_1v60: 3.40 fJ over 1 ns, 4.09 fJ over 80 ns; DLY_TRIM1 T0 rising with !A: 0.82 to 1.20 fJ) | witrack/characterise/liberty/pinsweep.py; the figures from a script outside the repository that ran pinsweep.points at fixed windows on this change's code (before 4fe125b) |
| 35 | entries the independent verifier finds out of tolerance, per Liberty file | no more than on 029cda2 (27 each) | 58 (ss_100C_1v60) and 61 (tt_025C_1v80): input-pin internal_power 32 and 34 out (0 before), every other entry type as before (ss delay 6 out, 7 before); the input-pin definition changed (each edge from the DC state of its held inputs, net of the final state's static current) while witrack/libcheck/static.py still integrates a rise-then-fall pulse with the static current in | reports/libcheck.md |
| 22 | one spec file with every sign-off value (clocks, IO delays, slews, loads, derates, limits, corner/RC pairs), every SDC, flow config and Liberty checked against it | 1 file, checked | none: values are typed in blocks/*/constraint.sdc and the configs | blocks/ |
| 22 | demo block setup slack at ss_100C_1v60 (routed, our Liberty), while reports/block.md says pass | >= 0 ns, and slack a verdict | WNS -0.988 ns, TNS -2.370 ns | reports/block.md |
| 22 | DCO clock of the demo block constrained at the DCO's fastest period | <= 2.33 ns (tt: 430.1 MHz at code 0, reports/dco.md) | 2.5 ns (blocks/demo/constraint.sdc) | blocks/demo/constraint.sdc |
| 22 | wt333 transition tables within max_transition (1.2 ns) at loads within max_capacitance | 0 tables over | 26 of 150 at tt_025C_1v80, 69 of 150 at ss_100C_1v60 | lib/ (counted with witrack.liberty) |
| 23 | gates of `make test` with a case just past the limit on each side and of each kind | every gate | markers, density, DCO monotonicity, the rule table's min rules; since issue 18 the repeatable-run checks, the ngspice deck and command checks, the one-line errors and the `make bench` targets (each 0.1 s past) | docs/faults.md |
| 29 | wt333 lvt library (nfet_01v8_lvt / pfet_01v8_lvt under lvtn), every logic, buffer and flop cell, by the same retargeter | every logic, buffer and flop cell of wt333, signed off | 0 cells | the product's next release: not started |
| 29 | views of the lvt library: LEF, Liberty at every shipped corner, Verilog with specify, datasheets | 4 views | 0 | the product's next release: not started |
| 30 | wt272r: wt333 cells retargeted back to the 2.72 um template as a library, each LVS-clean against its CDL and signed off, abutting hd cells | every wt333 cell | 0 delivered (tests/test_retarget.py runs the code path back to wt272 for DRC and LVS; no library, views or sign-off) | the product's next release |
| 30 | wt272 per-cell views from our own tools: Liberty at every shipped corner, Verilog with specify, datasheets | 3 views for every wt272 cell | 0 (wt272 has layout, CDL written apart from the layout, and LEF only) | the product's views per cell: layout, CDL, LEF, Verilog, Liberty, datasheet |
| 30 | demo block routed with ORFS on sky130hd with wt272, DRC- and LVS-clean | 1 block | 0 | the product's next release |

## Generated: synthesis

Targets of issue 12 on the synthesized block (wt333 against the kit's hs library), from
`python -m witrack.synth report` (reports/synthesis.md).

<!-- begin generated: synthesis -->
| issue | figure | target | measured | source |
|---|---|---|---|---|
| 12 | tdcro: wt333 / kit hs cell area | <= 1.00x | 1.01x (12995.0 / 12867.1 um^2) | reports/synthesis.md |
| 12 | tdcro: wt333 / kit hs instances | <= 1.10x | 1.23x (1045 / 853) | reports/synthesis.md |
| 12 | tdcro: wt333 / kit hs shortest clock closing at tt | <= 1.30x | 1.75x (5.92 / 3.39 ns) | reports/synthesis.md |
<!-- end generated: synthesis -->

## Generated: bench

Speed targets of issue 18 (the whole check on 2 cores, and the limits timed tests once held), of
issue 19 (`.ci/run` on 2 cores), of issue 35 (the Liberty's CPU against today's engine) and of
issue 36 (the independent verifier's CPU against 029cda2's), from
`make bench` (reports/runtime.md); no test measures time. A target the committed report does not
show yet is owed as not measured; a row carries the target and figure the committed report shows.

<!-- begin generated: bench -->
| issue | figure | target | measured | source |
|---|---|---|---|---|
<!-- end generated: bench -->

## Generated: libcheck

<!-- begin generated: libcheck -->
| issue | figure | target | measured | source |
|---|---|---|---|---|
| 21 | wt333__aoi21_1 ss_100C_1v60 pin_power | all 28 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 1.2: Liberty 0.0028906, found 0.0010839: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__aoi22_1 ss_100C_1v60 delay | all 16 within 5% + 0.002 of an independent simulation | 2 out; worst wt333__aoi22_1 A1->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.17388, found 0.19208 (states 0.17349..0.19208): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__aoi22_1 ss_100C_1v60 pin_power | all 80 within 10% + 0.0002 of an independent simulation | 4 out; worst wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 1.2: Liberty 0.0038221, found 0.0010711: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__dff_1 ss_100C_1v60 mpw | all 4 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1171, found 0.82445 (states 0.80297..0.82445): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__dffr_1 ss_100C_1v60 delay | all 6 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__dffr_1 RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.2639, found 0.28242 (states 0.26382..0.28242): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__dffr_1 ss_100C_1v60 mpw | all 6 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__dffr_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.41086, found 0.53734 (states 0.50805..0.53734): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__edff_1 ss_100C_1v60 constraint | all 16 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.11, 0.01: Liberty -0.57329, found -0.2207 (states -0.57227..-0.2207): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__edff_1 ss_100C_1v60 mpw | all 4 within 5% + 0.005 of an independent simulation | 3 out; worst wt333__edff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1297, found 0.84008 (states 0.78539..0.84008): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__einv_1 ss_100C_1v60 delay | all 12 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__einv_1 TE->Z three_state_enable cell_rise at 0.11, 0.0024: Liberty 0.22227, found 0.23647: more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__fa_1 ss_100C_1v60 transition | all 24 within 6% + 0.003 of an independent simulation | 1 out; worst wt333__fa_1 CIN->SUM combinational rise_transition at 0.11, 0.0024: Liberty 0.097606, found 0.10708 (states 0.095041..0.10708): more than 6% + 0.003 apart | reports/libcheck.md |
| 21 | wt333__mux2_1 ss_100C_1v60 delay | all 12 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__mux2_1 A0->X combinational cell_rise at 0.11, 0.0024: Liberty 0.28775, found 0.30673 (states 0.28775..0.30673): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__nor2_1 ss_100C_1v60 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__nor2_1 B internal_power fall_power when A at 1.2: Liberty 0.0017248, found 0.0010506: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__nor2_2 ss_100C_1v60 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__nor2_2 B internal_power fall_power when A at 1.2: Liberty 0.003523, found 0.0020456: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__nor3_1 ss_100C_1v60 pin_power | all 36 within 10% + 0.0002 of an independent simulation | 6 out; worst wt333__nor3_1 C internal_power fall_power when A&!B at 1.2: Liberty 0.0029106, found 0.0010319: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__oai21_1 ss_100C_1v60 pin_power | all 28 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 1.2: Liberty 0.0018081, found 0.0010668: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__oai22_1 ss_100C_1v60 pin_power | all 80 within 10% + 0.0002 of an independent simulation | 12 out; worst wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0018753, found 0.0010683: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__or2_1 ss_100C_1v60 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__or2_1 B internal_power fall_power when A at 1.2: Liberty 0.0017854, found 0.001053: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__tdc_tap ss_100C_1v60 delay | all 10 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__tdc_tap RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.26414, found 0.28239 (states 0.26405..0.28239): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__tdc_tap ss_100C_1v60 mpw | all 6 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__tdc_tap CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.41207, found 0.5393 (states 0.50805..0.5393): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__aoi21_1 tt_025C_1v80 pin_power | all 28 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 1.2: Liberty 0.0035085, found 0.0013528: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__aoi22_1 tt_025C_1v80 delay | all 16 within 5% + 0.002 of an independent simulation | 2 out; worst wt333__aoi22_1 A2->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.10758, found 0.11774 (states 0.10714..0.11774): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__aoi22_1 tt_025C_1v80 pin_power | all 80 within 10% + 0.0002 of an independent simulation | 4 out; worst wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 1.2: Liberty 0.00447, found 0.0013358: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__dff_1 tt_025C_1v80 mpw | all 4 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.95924, found 0.43383 (states 0.40648..0.43383): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__dffr_1 tt_025C_1v80 delay | all 6 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__dffr_1 RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.18347, found 0.19828 (states 0.18336..0.19828): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__dffr_1 tt_025C_1v80 mpw | all 6 within 5% + 0.005 of an independent simulation | 5 out; worst wt333__dffr_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.97632, found 0.47094 (states 0.45336..0.47094): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__edff_1 tt_025C_1v80 constraint | all 16 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.11, 0.01: Liberty -0.3812, found -0.15039 (states -0.375..-0.15039): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__edff_1 tt_025C_1v80 mpw | all 4 within 5% + 0.005 of an independent simulation | 4 out; worst wt333__edff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.96386, found 0.44164 (states 0.39281..0.44164): more than 5% + 0.005 apart | reports/libcheck.md |
| 21 | wt333__einv_1 tt_025C_1v80 delay | all 12 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__einv_1 TE->Z three_state_enable cell_fall at 0.11, 0.0024: Liberty 0.080038, found 0.073499: more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__einv_1 tt_025C_1v80 pin_power | all 4 within 10% + 0.0002 of an independent simulation | 1 out; worst wt333__einv_1 A internal_power fall_power when !TE at 1.2: Liberty 0.0029593, found 0.0024923: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__nor2_1 tt_025C_1v80 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__nor2_1 B internal_power fall_power when A at 1.2: Liberty 0.0021085, found 0.0013107: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__nor2_2 tt_025C_1v80 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__nor2_2 B internal_power fall_power when A at 1.2: Liberty 0.0041558, found 0.0025511: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__nor3_1 tt_025C_1v80 pin_power | all 36 within 10% + 0.0002 of an independent simulation | 7 out; worst wt333__nor3_1 C internal_power fall_power when A&!B at 1.2: Liberty 0.0035263, found 0.0012861: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__oai21_1 tt_025C_1v80 pin_power | all 28 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 1.2: Liberty 0.0021365, found 0.0013314: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__oai22_1 tt_025C_1v80 pin_power | all 80 within 10% + 0.0002 of an independent simulation | 12 out; worst wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0022077, found 0.0013331: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__or2_1 tt_025C_1v80 pin_power | all 8 within 10% + 0.0002 of an independent simulation | 2 out; worst wt333__or2_1 B internal_power fall_power when A at 1.2: Liberty 0.0021084, found 0.0013136: more than 10% + 0.0002 apart | reports/libcheck.md |
| 21 | wt333__tdc_tap tt_025C_1v80 delay | all 10 within 5% + 0.002 of an independent simulation | 1 out; worst wt333__tdc_tap RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.18364, found 0.19826 (states 0.18353..0.19826): more than 5% + 0.002 apart | reports/libcheck.md |
| 21 | wt333__tdc_tap tt_025C_1v80 mpw | all 6 within 5% + 0.005 of an independent simulation | 5 out; worst wt333__tdc_tap CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.97632, found 0.47094 (states 0.45531..0.47094): more than 5% + 0.005 apart | reports/libcheck.md |
<!-- end generated: libcheck -->
