# Runtime of the whole check

Written by `make bench` (witrack/runtime.py) from a clean clone of 4c9cab5: `make -j2 test`, the run held to 2 CPUs of the machine (CPUs 6, 7; processor: AMD EPYC; `nproc` is 2), HOME empty. Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.

Whole run: **41 min 55 s** wall, 1 h 16 min CPU (1.82 cores busy on average).

Three runs, each in a clean clone of its own, HOME empty, every recipe line timed by the same wrapper: the verifier's baseline (029cda2, its verifier's json targets) on CPUs 6, 7, then this tree (cloned once the verifier's baseline had finished) on CPUs 6, 7; and at the same time today's Liberty engine (ee1d42a, `make -j2 liberty`) on CPUs 4, 5, alongside them on other CPUs of the same machine (sharing its memory and caches, not its CPUs).

## Targets

| figure | target | measured | met | origin of the target |
|---|---|---|---|---|
| whole check: `make test` from a clean clone, 2 jobs on 2 cores | <= 1 h 00 min | 41 min 55 s | yes | the whole check's budget: 60 minutes on 2 cores |
| `bash .ci/run` on a clean clone on 2 cores (measured: its `make -j2 test`) | <= 45 min 00 s | 41 min 55 s | yes | the CI run's budget: 45 minutes on 2 cores |
| Liberty CPU, new engine over today's (both shipped corners) | <= 0.2500 | 0.2461 | yes | the characterisation's budget: a quarter of ee1d42a's CPU |
| independent verifier CPU, new over 029cda2's (both corners and the kit calibration) | <= 0.5000 | 0.3804 | yes | the verifier's budget: half of 029cda2's CPU |
| sizing study (docs/sizing.md) | <= 1 min 00 s | 3.6 s | yes | tests/test_sizing.py held it under 60 s until issue 18 |
| TDC proof, both corners (reports/tdc.md) | <= 3 min 00 s | 1 min 18 s | yes | tests/test_tdc.py's stated target, 3 min on 2 cores |
| retarget of every cell to wt333 (one run) | <= 20.0 s | 3.3 s | yes | tests/test_retarget.py held it under 20 s until issue 18 |

## Stages

In the order they started. A stage's jobs overlap each other and other stages under -j, so its span (first start to last end) and its summed wall differ.

| stage | recipe lines | start | end | summed wall | CPU |
|---|---|---|---|---|---|
| make reading the Makefile | 6 | 0.1 s | 1.2 s | 0.9 s | 0.9 s |
| install (venv) | 6 | 1.2 s | 25.4 s | 24.1 s | 22.6 s |
| draw wt272 cells | 44 | 25.5 s | 34.6 s | 11.0 s | 10.8 s |
| sign-off: tapped | 88 | 30.8 s | 12 min 34 s | 26.3 s | 24.1 s |
| sign-off: drc_magic | 88 | 30.8 s | 12 min 35 s | 1 min 48 s | 1 min 41 s |
| sign-off: drc_klayout | 88 | 31.0 s | 12 min 39 s | 6 min 04 s | 5 min 35 s |
| sign-off: lvs | 88 | 31.9 s | 12 min 36 s | 1 min 03 s | 57.9 s |
| sign-off: xor | 88 | 32.5 s | 12 min 36 s | 29.9 s | 27.8 s |
| sign-off: markers | 88 | 32.9 s | 12 min 36 s | 26.0 s | 24.2 s |
| LEF views | 4 | 34.6 s | 12 min 41 s | 1.3 s | 1.3 s |
| sizing study | 1 | 35.1 s | 38.7 s | 3.6 s | 3.6 s |
| extraction with parasitics | 80 | 35.3 s | 12 min 45 s | 50.6 s | 49.4 s |
| energy benches | 432 | 49.8 s | 13 min 01 s | 3 min 13 s | 3 min 11 s |
| independent verifier: kit calibration | 1 | 1 min 25 s | 2 min 17 s | 51.5 s | 50.3 s |
| synthesized block: ORFS with kit hs | 1 | 1 min 26 s | 6 min 18 s | 4 min 53 s | 5 min 33 s |
| sign-off: arrays (Magic, KLayout) | 4 | 6 min 58 s | 12 min 43 s | 16.8 s | 16.5 s |
| retarget to wt333 | 1 | 7 min 02 s | 7 min 06 s | 3.3 s | 3.3 s |
| DCO proof | 1 | 8 min 06 s | 10 min 13 s | 2 min 08 s | 2 min 43 s |
| TDC proof | 1 | 8 min 06 s | 9 min 24 s | 1 min 18 s | 1 min 17 s |
| independent verifier: wt333 ss_100C_1v60 | 1 | 13 min 00 s | 17 min 17 s | 4 min 17 s | 4 min 20 s |
| independent verifier: wt333 tt_025C_1v80 | 1 | 13 min 09 s | 17 min 28 s | 4 min 20 s | 4 min 19 s |
| router pin access | 2 | 17 min 17 s | 17 min 53 s | 35.9 s | 35.4 s |
| sign-off report | 1 | 17 min 29 s | 17 min 29 s | 0.3 s | 0.3 s |
| Liberty (both corners) | 1 | 17 min 29 s | 27 min 58 s | 10 min 30 s | 19 min 37 s |
| energy report | 1 | 17 min 53 s | 18 min 27 s | 34.2 s | 34.1 s |
| sign-off verdict (make verify) | 1 | 18 min 35 s | 18 min 36 s | 0.4 s | 0.3 s |
| datasheets | 1 | 27 min 59 s | 28 min 34 s | 35.6 s | 35.1 s |
| demo block: ORFS | 1 | 27 min 59 s | 30 min 36 s | 2 min 38 s | 2 min 50 s |
| synthesized block: ORFS with wt333 | 1 | 28 min 34 s | 35 min 00 s | 6 min 26 s | 7 min 04 s |
| Verilog | 1 | 30 min 36 s | 30 min 37 s | 0.3 s | 0.3 s |
| Liberty reference (converged step) | 2 | 30 min 37 s | 35 min 20 s | 4 min 43 s | 3 min 51 s |
| demo block: sign-off | 1 | 35 min 00 s | 35 min 09 s | 9.6 s | 9.5 s |
| synthesized block: sign-off | 1 | 35 min 09 s | 35 min 40 s | 30.8 s | 28.9 s |
| logic check (extracted vs Verilog) | 88 | 35 min 20 s | 35 min 55 s | 48.2 s | 49.6 s |
| demo block: reports | 2 | 35 min 55 s | 35 min 57 s | 3.6 s | 3.4 s |
| synthesized block: report, unmet list | 1 | 35 min 57 s | 35 min 57 s | 0.2 s | 0.2 s |
| logic report | 1 | 35 min 57 s | 35 min 57 s | 0.3 s | 0.4 s |
| independent verifier: report | 1 | 35 min 57 s | 35 min 58 s | 0.5 s | 0.5 s |
| pytest | 1 | 35 min 58 s | 41 min 55 s | 5 min 57 s | 5 min 45 s |

## Liberty, per cell and corner

78 timed jobs, 19 min 35 s CPU in all; most CPU first. Each job is one worker of the characteriser's pool (its own ngspice runs, one at a time).

| cell | corner | wall | CPU | share of the Liberty's CPU |
|---|---|---|---|---|
| tdc_tap | ss_100C_1v60 | 1 min 58 s | 1 min 55 s | 9.8 % |
| tdc_tap | tt_025C_1v80 | 1 min 46 s | 1 min 46 s | 9.0 % |
| edff_1 | ss_100C_1v60 | 1 min 42 s | 1 min 38 s | 8.4 % |
| dffr_1 | ss_100C_1v60 | 1 min 40 s | 1 min 37 s | 8.3 % |
| dffr_1 | tt_025C_1v80 | 1 min 31 s | 1 min 31 s | 7.7 % |
| edff_1 | tt_025C_1v80 | 1 min 27 s | 1 min 27 s | 7.4 % |
| fa_1 | ss_100C_1v60 | 1 min 36 s | 1 min 08 s | 5.8 % |
| fa_1 | tt_025C_1v80 | 1 min 39 s | 1 min 05 s | 5.5 % |
| dff_1 | ss_100C_1v60 | 41.2 s | 39.8 s | 3.4 % |
| dff_1 | tt_025C_1v80 | 37.8 s | 37.8 s | 3.2 % |
| dly_coarse | ss_100C_1v60 | 20.5 s | 19.7 s | 1.7 % |
| mux2_1 | ss_100C_1v60 | 19.6 s | 18.6 s | 1.6 % |
| ha_1 | ss_100C_1v60 | 18.7 s | 17.6 s | 1.5 % |
| ha_1 | tt_025C_1v80 | 17.5 s | 17.5 s | 1.5 % |
| mux2_1 | tt_025C_1v80 | 17.1 s | 17.1 s | 1.5 % |
| dly_coarse | tt_025C_1v80 | 15.7 s | 15.6 s | 1.3 % |
| aoi22_1 | ss_100C_1v60 | 13.2 s | 12.5 s | 1.1 % |
| oai22_1 | ss_100C_1v60 | 13.0 s | 12.4 s | 1.1 % |
| oai22_1 | tt_025C_1v80 | 12.1 s | 12.0 s | 1.0 % |
| aoi22_1 | tt_025C_1v80 | 10.6 s | 10.6 s | 0.9 % |
| xnor2_1 | tt_025C_1v80 | 9.4 s | 9.4 s | 0.8 % |
| xnor2_1 | ss_100C_1v60 | 9.1 s | 8.7 s | 0.7 % |
| xor2_1 | ss_100C_1v60 | 8.7 s | 8.3 s | 0.7 % |
| xor2_1 | tt_025C_1v80 | 7.8 s | 7.8 s | 0.7 % |
| dly_trim2 | ss_100C_1v60 | 8.0 s | 7.6 s | 0.6 % |
| nor3_1 | ss_100C_1v60 | 6.6 s | 6.4 s | 0.5 % |
| aoi21_1 | ss_100C_1v60 | 6.6 s | 6.3 s | 0.5 % |
| oai21_1 | ss_100C_1v60 | 6.5 s | 6.1 s | 0.5 % |
| dly_trim2 | tt_025C_1v80 | 6.0 s | 6.0 s | 0.5 % |
| nand3_1 | ss_100C_1v60 | 6.2 s | 5.9 s | 0.5 % |
| nor3_1 | tt_025C_1v80 | 5.9 s | 5.9 s | 0.5 % |
| aoi21_1 | tt_025C_1v80 | 5.8 s | 5.8 s | 0.5 % |
| nand3_1 | tt_025C_1v80 | 5.8 s | 5.8 s | 0.5 % |
| buf_8 | ss_100C_1v60 | 5.8 s | 5.5 s | 0.5 % |
| buf_8 | tt_025C_1v80 | 5.4 s | 5.4 s | 0.5 % |
| einv_1 | ss_100C_1v60 | 5.6 s | 5.4 s | 0.5 % |
| oai21_1 | tt_025C_1v80 | 5.4 s | 5.4 s | 0.5 % |
| or2_1 | ss_100C_1v60 | 5.6 s | 5.4 s | 0.5 % |
| clkbuf_8 | ss_100C_1v60 | 5.0 s | 4.9 s | 0.4 % |
| einv_1 | tt_025C_1v80 | 4.8 s | 4.7 s | 0.4 % |
| or2_1 | tt_025C_1v80 | 4.8 s | 4.7 s | 0.4 % |
| clkbuf_8 | tt_025C_1v80 | 4.6 s | 4.6 s | 0.4 % |
| nor2_2 | ss_100C_1v60 | 4.5 s | 4.4 s | 0.4 % |
| and2_1 | ss_100C_1v60 | 4.3 s | 4.2 s | 0.4 % |
| and2_1 | tt_025C_1v80 | 4.0 s | 4.0 s | 0.3 % |
| dly_trim1 | ss_100C_1v60 | 3.9 s | 3.8 s | 0.3 % |
| nand2_2 | ss_100C_1v60 | 4.0 s | 3.7 s | 0.3 % |
| nand2_2 | tt_025C_1v80 | 3.6 s | 3.6 s | 0.3 % |
| nor2_2 | tt_025C_1v80 | 3.6 s | 3.6 s | 0.3 % |
| nor2_1 | ss_100C_1v60 | 3.5 s | 3.4 s | 0.3 % |
| buf_4 | ss_100C_1v60 | 3.3 s | 3.2 s | 0.3 % |
| dly_trim1 | tt_025C_1v80 | 3.2 s | 3.2 s | 0.3 % |
| nand2_1 | ss_100C_1v60 | 3.3 s | 3.2 s | 0.3 % |
| clkbuf_4 | tt_025C_1v80 | 3.0 s | 3.0 s | 0.3 % |
| inv_8 | ss_100C_1v60 | 2.9 s | 2.8 s | 0.2 % |
| nor2_1 | tt_025C_1v80 | 2.8 s | 2.8 s | 0.2 % |
| buf_4 | tt_025C_1v80 | 2.7 s | 2.7 s | 0.2 % |
| inv_8 | tt_025C_1v80 | 2.7 s | 2.7 s | 0.2 % |
| clkbuf_4 | ss_100C_1v60 | 2.8 s | 2.6 s | 0.2 % |
| nand2_1 | tt_025C_1v80 | 2.6 s | 2.6 s | 0.2 % |
| buf_2 | ss_100C_1v60 | 2.2 s | 2.2 s | 0.2 % |
| buf_2 | tt_025C_1v80 | 2.1 s | 2.1 s | 0.2 % |
| inv_2 | ss_100C_1v60 | 2.0 s | 1.9 s | 0.2 % |
| inv_4 | ss_100C_1v60 | 2.0 s | 1.9 s | 0.2 % |
| inv_4 | tt_025C_1v80 | 1.9 s | 1.9 s | 0.2 % |
| clkbuf_1 | ss_100C_1v60 | 1.8 s | 1.8 s | 0.2 % |
| clkbuf_1 | tt_025C_1v80 | 1.8 s | 1.8 s | 0.2 % |
| buf_1 | ss_100C_1v60 | 1.7 s | 1.6 s | 0.1 % |
| inv_2 | tt_025C_1v80 | 1.5 s | 1.5 s | 0.1 % |
| buf_1 | tt_025C_1v80 | 1.4 s | 1.4 s | 0.1 % |
| inv_1 | ss_100C_1v60 | 1.1 s | 1.0 s | 0.1 % |
| inv_1 | tt_025C_1v80 | 0.9 s | 0.9 s | 0.1 % |
| tielo | ss_100C_1v60 | 0.2 s | 0.2 s | 0.0 % |
| tielo | tt_025C_1v80 | 0.2 s | 0.2 s | 0.0 % |
| diode | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| diode | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |
| tiehi | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| tiehi | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |

## Liberty: today's engine against the new

Today's engine is ee1d42a (the commit before issue 19), run in a clean clone of it (build/bench/baseline): `make -j2 liberty` on CPUs 4, 5, alongside the verifier's baseline and this tree, which ran on other CPUs of the same machine (CPUs 6, 7), HOME empty, every recipe line timed by the same wrapper. Its whole run: 41 min 25 s wall, 1 h 20 min CPU.

| stage of today's run | recipe lines | summed wall | CPU |
|---|---|---|---|
| make reading the Makefile | 1 | 0.0 s | 0.0 s |
| install (venv) | 6 | 18.7 s | 17.9 s |
| draw wt272 cells | 44 | 10.6 s | 10.5 s |
| retarget to wt333 | 1 | 3.3 s | 3.3 s |
| extraction with parasitics | 44 | 29.0 s | 28.1 s |
| LEF views | 1 | 0.4 s | 0.4 s |
| Liberty (both corners) | 1 | 40 min 41 s | 1 h 19 min |

The Liberty's CPU (its recipe, both shipped corners, from the timing logs): today's 1 h 19 min, the new 19 min 37 s: **0.2461** of today's (the target above). Summed over its jobs (each job's result.json): today's 1 h 19 min, the new 19 min 35 s: 0.2458 of today's.

Per job, 88 jobs of both shipped corners (tt_025C_1v80, ss_100C_1v60), most of today's CPU first; a cell with nothing to simulate has no time.

| cell | corner | today's CPU | new CPU | new / today's |
|---|---|---|---|---|
| edff_1 | ss_100C_1v60 | 5 min 35 s | 1 min 38 s | 0.2936 |
| fa_1 | ss_100C_1v60 | 5 min 24 s | 1 min 08 s | 0.2107 |
| edff_1 | tt_025C_1v80 | 4 min 40 s | 1 min 27 s | 0.3115 |
| tdc_tap | ss_100C_1v60 | 4 min 39 s | 1 min 55 s | 0.4105 |
| fa_1 | tt_025C_1v80 | 4 min 12 s | 1 min 05 s | 0.2582 |
| dffr_1 | ss_100C_1v60 | 4 min 08 s | 1 min 37 s | 0.3930 |
| tdc_tap | tt_025C_1v80 | 4 min 02 s | 1 min 46 s | 0.4367 |
| dffr_1 | tt_025C_1v80 | 3 min 28 s | 1 min 31 s | 0.4374 |
| aoi22_1 | tt_025C_1v80 | 2 min 41 s | 10.6 s | 0.0657 |
| oai22_1 | tt_025C_1v80 | 2 min 30 s | 12.0 s | 0.0802 |
| dff_1 | ss_100C_1v60 | 2 min 14 s | 39.8 s | 0.2964 |
| xnor2_1 | tt_025C_1v80 | 1 min 59 s | 9.4 s | 0.0790 |
| dff_1 | tt_025C_1v80 | 1 min 50 s | 37.8 s | 0.3433 |
| dly_coarse | ss_100C_1v60 | 1 min 49 s | 19.7 s | 0.1812 |
| ha_1 | ss_100C_1v60 | 1 min 43 s | 17.6 s | 0.1712 |
| nor3_1 | ss_100C_1v60 | 1 min 37 s | 6.4 s | 0.0663 |
| xor2_1 | tt_025C_1v80 | 1 min 35 s | 7.8 s | 0.0825 |
| dly_coarse | tt_025C_1v80 | 1 min 24 s | 15.6 s | 0.1846 |
| nor3_1 | tt_025C_1v80 | 1 min 24 s | 5.9 s | 0.0699 |
| oai22_1 | ss_100C_1v60 | 1 min 19 s | 12.4 s | 0.1562 |
| ha_1 | tt_025C_1v80 | 1 min 19 s | 17.5 s | 0.2221 |
| oai21_1 | tt_025C_1v80 | 1 min 16 s | 5.4 s | 0.0711 |
| aoi22_1 | ss_100C_1v60 | 1 min 16 s | 12.5 s | 0.1647 |
| mux2_1 | ss_100C_1v60 | 1 min 12 s | 18.6 s | 0.2587 |
| aoi21_1 | tt_025C_1v80 | 1 min 06 s | 5.8 s | 0.0873 |
| einv_1 | tt_025C_1v80 | 1 min 02 s | 4.7 s | 0.0759 |
| mux2_1 | tt_025C_1v80 | 56.9 s | 17.1 s | 0.3005 |
| xor2_1 | ss_100C_1v60 | 48.5 s | 8.3 s | 0.1711 |
| xnor2_1 | ss_100C_1v60 | 47.8 s | 8.7 s | 0.1820 |
| oai21_1 | ss_100C_1v60 | 46.3 s | 6.1 s | 0.1317 |
| nor2_2 | tt_025C_1v80 | 44.3 s | 3.6 s | 0.0813 |
| buf_8 | ss_100C_1v60 | 33.0 s | 5.5 s | 0.1667 |
| aoi21_1 | ss_100C_1v60 | 31.7 s | 6.3 s | 0.1987 |
| nand3_1 | ss_100C_1v60 | 31.3 s | 5.9 s | 0.1885 |
| einv_1 | ss_100C_1v60 | 29.5 s | 5.4 s | 0.1831 |
| clkbuf_8 | ss_100C_1v60 | 26.5 s | 4.9 s | 0.1849 |
| dly_trim2 | ss_100C_1v60 | 25.0 s | 7.6 s | 0.3040 |
| nand3_1 | tt_025C_1v80 | 24.7 s | 5.8 s | 0.2348 |
| nor2_1 | tt_025C_1v80 | 24.5 s | 2.8 s | 0.1143 |
| buf_8 | tt_025C_1v80 | 24.2 s | 5.4 s | 0.2231 |
| dly_trim2 | tt_025C_1v80 | 22.0 s | 6.0 s | 0.2727 |
| nor2_2 | ss_100C_1v60 | 21.8 s | 4.4 s | 0.2018 |
| clkbuf_8 | tt_025C_1v80 | 20.4 s | 4.6 s | 0.2255 |
| nand2_2 | ss_100C_1v60 | 20.4 s | 3.7 s | 0.1814 |
| inv_8 | ss_100C_1v60 | 17.3 s | 2.8 s | 0.1618 |
| and2_1 | ss_100C_1v60 | 17.0 s | 4.2 s | 0.2471 |
| nand2_2 | tt_025C_1v80 | 16.7 s | 3.6 s | 0.2156 |
| or2_1 | ss_100C_1v60 | 15.8 s | 5.4 s | 0.3418 |
| and2_1 | tt_025C_1v80 | 14.6 s | 4.0 s | 0.2740 |
| inv_8 | tt_025C_1v80 | 13.5 s | 2.7 s | 0.2000 |
| buf_4 | ss_100C_1v60 | 12.8 s | 3.2 s | 0.2500 |
| or2_1 | tt_025C_1v80 | 12.7 s | 4.7 s | 0.3701 |
| clkbuf_4 | ss_100C_1v60 | 12.3 s | 2.6 s | 0.2114 |
| nand2_1 | ss_100C_1v60 | 11.8 s | 3.2 s | 0.2712 |
| nor2_1 | ss_100C_1v60 | 11.7 s | 3.4 s | 0.2906 |
| dly_trim1 | ss_100C_1v60 | 10.9 s | 3.8 s | 0.3486 |
| clkbuf_4 | tt_025C_1v80 | 10.1 s | 3.0 s | 0.2970 |
| buf_2 | ss_100C_1v60 | 10.0 s | 2.2 s | 0.2200 |
| inv_4 | ss_100C_1v60 | 9.6 s | 1.9 s | 0.1979 |
| buf_4 | tt_025C_1v80 | 9.5 s | 2.7 s | 0.2842 |
| nand2_1 | tt_025C_1v80 | 9.5 s | 2.6 s | 0.2737 |
| dly_trim1 | tt_025C_1v80 | 8.9 s | 3.2 s | 0.3596 |
| inv_4 | tt_025C_1v80 | 7.8 s | 1.9 s | 0.2436 |
| buf_2 | tt_025C_1v80 | 7.3 s | 2.1 s | 0.2877 |
| buf_1 | ss_100C_1v60 | 7.0 s | 1.6 s | 0.2286 |
| clkbuf_1 | ss_100C_1v60 | 5.7 s | 1.8 s | 0.3158 |
| inv_2 | ss_100C_1v60 | 5.3 s | 1.9 s | 0.3585 |
| clkbuf_1 | tt_025C_1v80 | 4.8 s | 1.8 s | 0.3750 |
| buf_1 | tt_025C_1v80 | 4.6 s | 1.4 s | 0.3043 |
| inv_2 | tt_025C_1v80 | 4.6 s | 1.5 s | 0.3261 |
| inv_1 | ss_100C_1v60 | 3.3 s | 1.0 s | 0.3030 |
| inv_1 | tt_025C_1v80 | 2.7 s | 0.9 s | 0.3333 |
| tiehi | ss_100C_1v60 | 0.1 s | 0.1 s | 1.0000 |
| tiehi | tt_025C_1v80 | 0.1 s | 0.1 s | 1.0000 |
| tielo | ss_100C_1v60 | 0.1 s | 0.2 s | 2.0000 |
| tielo | tt_025C_1v80 | 0.1 s | 0.2 s | 2.0000 |
| diode | ss_100C_1v60 | - | 0.1 s | - |
| diode | tt_025C_1v80 | - | 0.1 s | - |
| fill_1 | ss_100C_1v60 | - | - | - |
| fill_1 | tt_025C_1v80 | - | - | - |
| fill_2 | ss_100C_1v60 | - | - | - |
| fill_2 | tt_025C_1v80 | - | - | - |
| fill_4 | ss_100C_1v60 | - | - | - |
| fill_4 | tt_025C_1v80 | - | - | - |
| fill_8 | ss_100C_1v60 | - | - | - |
| fill_8 | tt_025C_1v80 | - | - | - |
| tap | ss_100C_1v60 | - | - | - |
| tap | tt_025C_1v80 | - | - | - |

## Independent verifier: 029cda2 against the new

The verifier's baseline is 029cda2 (its whole check took 1 h 49 min on 2 cores), run in a clean clone of it (build/bench/verifier) just before this tree: `make -j2 build/libcheck/kit_hd__tt_025C_1v80.json build/libcheck/wt333__ss_100C_1v60.json build/libcheck/wt333__tt_025C_1v80.json` (its verifier's json targets, read from its make database) on CPUs 6, 7 (this tree's `make -j2 test`: CPUs 6, 7), HOME empty, every recipe line timed by the same wrapper. What those targets need was built in the same run, each a stage of its own. Its whole run: 13 min 17 s wall, 26 min 02 s CPU.

| stage of 029cda2's run | recipe lines | summed wall | CPU |
|---|---|---|---|
| make reading the Makefile | 6 | 0.7 s | 0.7 s |
| install (venv) | 6 | 22.3 s | 21.2 s |
| draw wt272 cells | 44 | 14.7 s | 11.3 s |
| independent verifier: kit calibration | 1 | 2 min 17 s | 1 min 49 s |
| retarget to wt333 | 1 | 3.7 s | 3.7 s |
| extraction with parasitics | 44 | 26.0 s | 25.5 s |
| independent verifier: wt333 ss_100C_1v60 | 1 | 10 min 53 s | 11 min 17 s |
| independent verifier: wt333 tt_025C_1v80 | 1 | 10 min 37 s | 11 min 51 s |

Each stage of the verifier in both runs (its recipe's wall and CPU, from the timing logs):

| stage | 029cda2's CPU | new CPU | new / 029cda2's | 029cda2's wall | new wall |
|---|---|---|---|---|---|
| independent verifier: wt333 tt_025C_1v80 | 11 min 51 s | 4 min 19 s | 0.3638 | 10 min 37 s | 4 min 20 s |
| independent verifier: wt333 ss_100C_1v60 | 11 min 17 s | 4 min 20 s | 0.3848 | 10 min 53 s | 4 min 17 s |
| independent verifier: kit calibration | 1 min 49 s | 50.3 s | 0.4610 | 2 min 17 s | 51.5 s |

The verifier's CPU (both shipped corners and the kit calibration): 029cda2's 24 min 57 s, the new 9 min 29 s: **0.3804** of 029cda2's (the target above).

## Tests, per file

| file | tests | wall |
|---|---|---|
| tests/test_retarget.py | 225 | 56.3 s |
| tests/test_pin_access.py | 2 | 55.1 s |
| tests/test_energy.py | 9 | 41.4 s |
| tests/test_pool.py | 8 | 36.0 s |
| tests/test_liberty.py | 29 | 29.7 s |
| tests/test_datasheets.py | 9 | 24.9 s |
| tests/test_block.py | 20 | 22.5 s |
| tests/test_models.py | 5 | 17.9 s |
| tests/test_libcheck_sessions.py | 11 | 14.3 s |
| tests/test_signoff_faults.py | 7 | 13.8 s |
| tests/test_release.py | 3 | 6.9 s |
| tests/test_synth.py | 21 | 4.4 s |
| tests/test_libcheck.py | 62 | 3.4 s |
| tests/test_committed.py | 6 | 2.6 s |
| tests/test_cell_faults.py | 3 | 2.5 s |
| tests/test_liberty_jobs.py | 9 | 2.3 s |
| tests/test_logic.py | 13 | 2.3 s |
| tests/test_ngspice_runs.py | 12 | 2.1 s |
| tests/test_density.py | 3 | 2.1 s |
| tests/test_markers.py | 120 | 2.0 s |
| tests/test_runtime_engines.py | 24 | 1.8 s |
| tests/test_sizing.py | 54 | 1.7 s |
| tests/test_cli.py | 6 | 1.2 s |
| tests/test_jobslots.py | 22 | 0.9 s |
| tests/test_views.py | 6 | 0.7 s |
| tests/test_verilog.py | 15 | 0.6 s |
| tests/test_adder_map.py | 3 | 0.6 s |
| tests/test_flops.py | 5 | 0.6 s |
| tests/test_runtime.py | 38 | 0.6 s |
| tests/test_rules.py | 32 | 0.5 s |
| tests/test_repeatable.py | 19 | 0.4 s |
| tests/test_engine.py | 50 | 0.3 s |
| tests/test_antenna.py | 10 | 0.2 s |
| tests/test_buffers.py | 16 | 0.1 s |
| tests/test_reference.py | 14 | 0.1 s |
| tests/test_signoff_results.py | 445 | 0.1 s |
| tests/test_signoff_array.py | 2 | 0.1 s |
| tests/test_tdc.py | 24 | 0.0 s |
| tests/test_dco.py | 21 | 0.0 s |
| tests/test_unmet.py | 6 | 0.0 s |
| tests/test_extract.py | 2 | 0.0 s |
| tests/test_floors.py | 12 | 0.0 s |
