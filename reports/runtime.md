# Runtime of the whole check

Written by `make bench` (witrack/runtime.py) from a clean clone of 26d4948: `make -j2 test`, the run held to 2 CPUs of the machine (processor: AMD EPYC; `nproc` is 2), HOME empty. Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.

Whole run: **1 h 07 min** wall, 2 h 05 min CPU (1.87 cores busy on average).

## Targets

| figure | target | measured | met | origin of the target |
|---|---|---|---|---|
| whole check: `make test` from a clean clone, 2 jobs on 2 cores | <= 1 h 00 min | 1 h 07 min | no | the statement of work: 60 minutes on 2 cores for the whole check |
| sizing study (docs/sizing.md) | <= 1 min 00 s | 2.7 s | yes | tests/test_sizing.py held it under 60 s until issue 18 |
| TDC proof, both corners (reports/tdc.md) | <= 3 min 00 s | 1 min 30 s | yes | tests/test_tdc.py's stated target, 3 min on 2 cores |
| retarget of every cell to wt333 (one run) | <= 20.0 s | 3.5 s | yes | tests/test_retarget.py held it under 20 s until issue 18 |

## Stages

In the order they started. A stage's jobs overlap each other and other stages under -j, so its span (first start to last end) and its summed wall differ.

| stage | recipe lines | start | end | summed wall | CPU |
|---|---|---|---|---|---|
| make reading the Makefile | 1 | 0.0 s | 0.0 s | 0.0 s | 0.0 s |
| install (venv) | 6 | 0.1 s | 17.6 s | 17.4 s | 15.7 s |
| draw wt272 cells | 44 | 17.6 s | 25.5 s | 9.4 s | 9.3 s |
| sign-off: tapped | 88 | 22.1 s | 11 min 30 s | 21.4 s | 19.9 s |
| sign-off: drc_magic | 88 | 22.2 s | 11 min 31 s | 1 min 43 s | 1 min 34 s |
| sign-off: drc_klayout | 88 | 22.3 s | 11 min 35 s | 5 min 48 s | 5 min 11 s |
| sign-off: lvs | 88 | 23.2 s | 11 min 32 s | 56.7 s | 51.1 s |
| sign-off: xor | 88 | 23.8 s | 11 min 33 s | 26.7 s | 23.9 s |
| sign-off: markers | 88 | 24.1 s | 11 min 33 s | 22.2 s | 20.1 s |
| LEF views | 4 | 25.5 s | 11 min 37 s | 1.2 s | 1.2 s |
| sizing study | 1 | 26.0 s | 28.7 s | 2.7 s | 3.3 s |
| extraction with parasitics | 80 | 26.1 s | 11 min 41 s | 47.2 s | 46.2 s |
| energy benches | 432 | 37.8 s | 11 min 57 s | 3 min 12 s | 3 min 11 s |
| synthesized block: ORFS with kit hs | 1 | 1 min 10 s | 6 min 00 s | 4 min 50 s | 5 min 41 s |
| sign-off: arrays (Magic, KLayout) | 4 | 6 min 14 s | 11 min 40 s | 16.9 s | 16.8 s |
| retarget to wt333 | 1 | 6 min 18 s | 6 min 21 s | 3.5 s | 3.5 s |
| DCO proof | 1 | 7 min 24 s | 9 min 49 s | 2 min 25 s | 2 min 40 s |
| TDC proof | 1 | 7 min 24 s | 8 min 54 s | 1 min 30 s | 1 min 15 s |
| router pin access | 2 | 11 min 57 s | 12 min 37 s | 40.2 s | 39.8 s |
| sign-off report | 1 | 11 min 57 s | 11 min 57 s | 0.3 s | 0.3 s |
| Liberty (both corners) | 1 | 11 min 57 s | 53 min 45 s | 41 min 48 s | 1 h 21 min |
| energy report | 1 | 12 min 37 s | 13 min 17 s | 39.6 s | 34.9 s |
| sign-off verdict (make verify) | 1 | 13 min 17 s | 13 min 17 s | 0.6 s | 0.3 s |
| datasheets | 1 | 53 min 45 s | 54 min 13 s | 27.6 s | 27.4 s |
| demo block: ORFS | 1 | 53 min 45 s | 56 min 36 s | 2 min 51 s | 2 min 54 s |
| synthesized block: ORFS with wt333 | 1 | 54 min 13 s | 1 h 00 min | 6 min 28 s | 8 min 11 s |
| Verilog | 1 | 56 min 36 s | 56 min 37 s | 0.5 s | 0.5 s |
| demo block: sign-off | 1 | 56 min 37 s | 56 min 47 s | 10.1 s | 9.2 s |
| logic check (extracted vs Verilog) | 88 | 56 min 47 s | 58 min 10 s | 1 min 20 s | 54.4 s |
| demo block: reports | 2 | 58 min 10 s | 58 min 14 s | 3.7 s | 3.6 s |
| logic report | 1 | 58 min 14 s | 58 min 14 s | 0.4 s | 0.4 s |
| synthesized block: sign-off | 1 | 1 h 00 min | 1 h 01 min | 36.0 s | 36.1 s |
| synthesized block: report | 1 | 1 h 01 min | 1 h 01 min | 0.2 s | 0.2 s |
| pytest | 1 | 1 h 01 min | 1 h 07 min | 5 min 48 s | 6 min 24 s |

## Liberty, per cell and corner

76 jobs, 1 h 21 min CPU in all; most CPU first. Each job is one worker of the characteriser's pool (its own ngspice runs, one at a time).

| cell | corner | wall | CPU | share of the Liberty's CPU |
|---|---|---|---|---|
| fa_1 | ss_100C_1v60 | 6 min 02 s | 6 min 01 s | 7.4 % |
| edff_1 | ss_100C_1v60 | 6 min 14 s | 5 min 32 s | 6.8 % |
| edff_1 | tt_025C_1v80 | 5 min 18 s | 4 min 42 s | 5.8 % |
| fa_1 | tt_025C_1v80 | 4 min 38 s | 4 min 38 s | 5.7 % |
| tdc_tap | ss_100C_1v60 | 4 min 30 s | 4 min 26 s | 5.5 % |
| dffr_1 | ss_100C_1v60 | 4 min 10 s | 4 min 07 s | 5.1 % |
| tdc_tap | tt_025C_1v80 | 3 min 51 s | 3 min 51 s | 4.7 % |
| dffr_1 | tt_025C_1v80 | 3 min 34 s | 3 min 34 s | 4.4 % |
| aoi22_1 | tt_025C_1v80 | 2 min 40 s | 2 min 40 s | 3.3 % |
| oai22_1 | tt_025C_1v80 | 2 min 36 s | 2 min 36 s | 3.2 % |
| dff_1 | ss_100C_1v60 | 2 min 12 s | 2 min 11 s | 2.7 % |
| ha_1 | ss_100C_1v60 | 1 min 55 s | 1 min 55 s | 2.4 % |
| dff_1 | tt_025C_1v80 | 1 min 52 s | 1 min 52 s | 2.3 % |
| xor2_1 | tt_025C_1v80 | 1 min 44 s | 1 min 44 s | 2.1 % |
| xnor2_1 | tt_025C_1v80 | 1 min 44 s | 1 min 44 s | 2.1 % |
| dly_coarse | ss_100C_1v60 | 1 min 42 s | 1 min 41 s | 2.1 % |
| nor3_1 | ss_100C_1v60 | 1 min 34 s | 1 min 33 s | 1.9 % |
| ha_1 | tt_025C_1v80 | 1 min 25 s | 1 min 25 s | 1.8 % |
| dly_coarse | tt_025C_1v80 | 1 min 21 s | 1 min 21 s | 1.7 % |
| oai22_1 | ss_100C_1v60 | 1 min 19 s | 1 min 18 s | 1.6 % |
| mux2_1 | ss_100C_1v60 | 1 min 18 s | 1 min 18 s | 1.6 % |
| aoi22_1 | ss_100C_1v60 | 1 min 17 s | 1 min 17 s | 1.6 % |
| nor3_1 | tt_025C_1v80 | 1 min 12 s | 1 min 11 s | 1.5 % |
| oai21_1 | tt_025C_1v80 | 1 min 10 s | 1 min 10 s | 1.4 % |
| aoi21_1 | tt_025C_1v80 | 1 min 08 s | 1 min 08 s | 1.4 % |
| einv_1 | tt_025C_1v80 | 1 min 08 s | 1 min 08 s | 1.4 % |
| mux2_1 | tt_025C_1v80 | 1 min 04 s | 1 min 04 s | 1.3 % |
| xor2_1 | ss_100C_1v60 | 51.9 s | 51.8 s | 1.1 % |
| xnor2_1 | ss_100C_1v60 | 51.2 s | 51.0 s | 1.0 % |
| nor2_2 | tt_025C_1v80 | 49.4 s | 49.3 s | 1.0 % |
| nand3_1 | ss_100C_1v60 | 35.0 s | 34.8 s | 0.7 % |
| oai21_1 | ss_100C_1v60 | 34.4 s | 34.3 s | 0.7 % |
| aoi21_1 | ss_100C_1v60 | 34.2 s | 34.1 s | 0.7 % |
| einv_1 | ss_100C_1v60 | 33.1 s | 33.1 s | 0.7 % |
| buf_8 | ss_100C_1v60 | 30.7 s | 30.6 s | 0.6 % |
| nand3_1 | tt_025C_1v80 | 27.6 s | 27.6 s | 0.6 % |
| clkbuf_8 | ss_100C_1v60 | 27.4 s | 27.3 s | 0.6 % |
| nor2_1 | tt_025C_1v80 | 26.9 s | 26.9 s | 0.6 % |
| dly_trim2 | ss_100C_1v60 | 25.9 s | 25.8 s | 0.5 % |
| nand2_2 | ss_100C_1v60 | 25.3 s | 25.2 s | 0.5 % |
| nor2_2 | ss_100C_1v60 | 24.0 s | 23.9 s | 0.5 % |
| buf_8 | tt_025C_1v80 | 22.4 s | 22.4 s | 0.5 % |
| clkbuf_8 | tt_025C_1v80 | 22.3 s | 22.3 s | 0.5 % |
| inv_8 | ss_100C_1v60 | 21.3 s | 21.3 s | 0.4 % |
| nand2_2 | tt_025C_1v80 | 20.7 s | 20.7 s | 0.4 % |
| dly_trim2 | tt_025C_1v80 | 20.3 s | 20.3 s | 0.4 % |
| or2_1 | ss_100C_1v60 | 18.5 s | 18.4 s | 0.4 % |
| and2_1 | ss_100C_1v60 | 18.3 s | 18.2 s | 0.4 % |
| inv_8 | tt_025C_1v80 | 15.7 s | 15.7 s | 0.3 % |
| and2_1 | tt_025C_1v80 | 15.0 s | 15.0 s | 0.3 % |
| or2_1 | tt_025C_1v80 | 14.9 s | 14.8 s | 0.3 % |
| nor2_1 | ss_100C_1v60 | 13.2 s | 13.1 s | 0.3 % |
| nand2_1 | ss_100C_1v60 | 13.1 s | 13.0 s | 0.3 % |
| clkbuf_4 | ss_100C_1v60 | 12.9 s | 12.9 s | 0.3 % |
| buf_4 | ss_100C_1v60 | 12.6 s | 12.6 s | 0.3 % |
| dly_trim1 | ss_100C_1v60 | 11.7 s | 11.7 s | 0.2 % |
| inv_4 | ss_100C_1v60 | 11.0 s | 11.0 s | 0.2 % |
| nand2_1 | tt_025C_1v80 | 10.6 s | 10.6 s | 0.2 % |
| buf_4 | tt_025C_1v80 | 10.2 s | 10.2 s | 0.2 % |
| clkbuf_4 | tt_025C_1v80 | 10.1 s | 10.1 s | 0.2 % |
| buf_2 | ss_100C_1v60 | 9.5 s | 9.5 s | 0.2 % |
| dly_trim1 | tt_025C_1v80 | 9.0 s | 9.0 s | 0.2 % |
| inv_4 | tt_025C_1v80 | 8.6 s | 8.6 s | 0.2 % |
| buf_2 | tt_025C_1v80 | 6.6 s | 6.6 s | 0.1 % |
| clkbuf_1 | ss_100C_1v60 | 6.0 s | 5.9 s | 0.1 % |
| inv_2 | ss_100C_1v60 | 6.0 s | 5.9 s | 0.1 % |
| buf_1 | ss_100C_1v60 | 5.8 s | 5.8 s | 0.1 % |
| buf_1 | tt_025C_1v80 | 4.7 s | 4.7 s | 0.1 % |
| clkbuf_1 | tt_025C_1v80 | 4.7 s | 4.7 s | 0.1 % |
| inv_2 | tt_025C_1v80 | 4.7 s | 4.7 s | 0.1 % |
| inv_1 | ss_100C_1v60 | 3.6 s | 3.6 s | 0.1 % |
| inv_1 | tt_025C_1v80 | 2.9 s | 2.9 s | 0.1 % |
| tiehi | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| tiehi | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |
| tielo | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| tielo | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |

## Tests, per file

| file | tests | wall |
|---|---|---|
| tests/test_pin_access.py | 2 | 1 min 05 s |
| tests/test_retarget.py | 225 | 58.7 s |
| tests/test_energy.py | 8 | 53.3 s |
| tests/test_liberty.py | 29 | 51.3 s |
| tests/test_datasheets.py | 9 | 30.9 s |
| tests/test_block.py | 20 | 24.7 s |
| tests/test_models.py | 5 | 19.1 s |
| tests/test_signoff_faults.py | 7 | 14.3 s |
| tests/test_synth.py | 21 | 4.9 s |
| tests/test_density.py | 3 | 2.6 s |
| tests/test_cell_faults.py | 3 | 2.5 s |
| tests/test_logic.py | 13 | 2.4 s |
| tests/test_markers.py | 120 | 2.3 s |
| tests/test_sizing.py | 54 | 2.1 s |
| tests/test_release.py | 3 | 2.0 s |
| tests/test_committed.py | 6 | 1.8 s |
| tests/test_ngspice_runs.py | 11 | 1.3 s |
| tests/test_cli.py | 6 | 1.1 s |
| tests/test_views.py | 6 | 0.9 s |
| tests/test_flops.py | 5 | 0.8 s |
| tests/test_adder_map.py | 3 | 0.7 s |
| tests/test_verilog.py | 15 | 0.7 s |
| tests/test_runtime.py | 21 | 0.6 s |
| tests/test_rules.py | 32 | 0.5 s |
| tests/test_repeatable.py | 19 | 0.2 s |
| tests/test_antenna.py | 10 | 0.2 s |
| tests/test_buffers.py | 16 | 0.2 s |
| tests/test_signoff_array.py | 2 | 0.1 s |
| tests/test_signoff_results.py | 445 | 0.0 s |
| tests/test_tdc.py | 19 | 0.0 s |
| tests/test_dco.py | 19 | 0.0 s |
| tests/test_unmet.py | 6 | 0.0 s |
| tests/test_extract.py | 2 | 0.0 s |
| tests/test_floors.py | 12 | 0.0 s |
