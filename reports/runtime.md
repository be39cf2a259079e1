# Runtime of the whole check

Written by `make bench` (witrack/runtime.py) from a clean clone of 88341a2: `make -j2 test`, the run held to 2 CPUs of the machine (processor: AMD EPYC; `nproc` is 2), HOME empty. Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.

Whole run: **42 min 05 s** wall, 1 h 17 min CPU (1.84 cores busy on average).

## Targets

| figure | target | measured | met | origin of the target |
|---|---|---|---|---|
| whole check: `make test` from a clean clone, 2 jobs on 2 cores | <= 1 h 00 min | 42 min 05 s | yes | the whole check's budget: 60 minutes on 2 cores |
| `bash .ci/run` on a clean clone on 2 cores (measured: its `make -j2 test`) | <= 45 min 00 s | 42 min 05 s | yes | the CI run's budget: 45 minutes on 2 cores |
| Liberty CPU, new engine over today's (both shipped corners) | <= 0.2500 | 0.2497 | yes | the characterisation's budget: a quarter of ee1d42a's CPU |
| sizing study (docs/sizing.md) | <= 1 min 00 s | 2.6 s | yes | tests/test_sizing.py held it under 60 s until issue 18 |
| TDC proof, both corners (reports/tdc.md) | <= 3 min 00 s | 1 min 17 s | yes | tests/test_tdc.py's stated target, 3 min on 2 cores |
| retarget of every cell to wt333 (one run) | <= 20.0 s | 3.4 s | yes | tests/test_retarget.py held it under 20 s until issue 18 |

## Stages

In the order they started. A stage's jobs overlap each other and other stages under -j, so its span (first start to last end) and its summed wall differ.

| stage | recipe lines | start | end | summed wall | CPU |
|---|---|---|---|---|---|
| make reading the Makefile | 6 | 0.0 s | 0.7 s | 0.6 s | 0.6 s |
| install (venv) | 6 | 0.8 s | 19.5 s | 18.6 s | 17.3 s |
| draw wt272 cells | 44 | 19.5 s | 27.2 s | 9.2 s | 8.9 s |
| sign-off: tapped | 88 | 23.9 s | 11 min 01 s | 20.5 s | 19.2 s |
| sign-off: drc_magic | 88 | 24.1 s | 11 min 02 s | 1 min 29 s | 1 min 23 s |
| sign-off: drc_klayout | 88 | 24.1 s | 11 min 05 s | 5 min 02 s | 4 min 38 s |
| sign-off: lvs | 88 | 24.9 s | 11 min 03 s | 51.5 s | 47.4 s |
| sign-off: xor | 88 | 25.5 s | 11 min 03 s | 23.9 s | 22.4 s |
| sign-off: markers | 88 | 25.8 s | 11 min 03 s | 20.1 s | 19.2 s |
| LEF views | 4 | 27.2 s | 11 min 07 s | 1.2 s | 1.2 s |
| sizing study | 1 | 27.8 s | 30.5 s | 2.6 s | 3.1 s |
| extraction with parasitics | 80 | 27.9 s | 11 min 11 s | 44.5 s | 42.9 s |
| energy benches | 432 | 39.4 s | 11 min 25 s | 2 min 51 s | 2 min 48 s |
| other: build/libcheck/kit_hd__tt_025C_1v80.json | 1 | 1 min 10 s | 2 min 55 s | 1 min 45 s | 1 min 35 s |
| synthesized block: ORFS with kit hs | 1 | 1 min 10 s | 5 min 20 s | 4 min 10 s | 4 min 38 s |
| sign-off: arrays (Magic, KLayout) | 4 | 6 min 19 s | 11 min 10 s | 15.7 s | 15.3 s |
| retarget to wt333 | 1 | 6 min 23 s | 6 min 26 s | 3.4 s | 3.4 s |
| DCO proof | 1 | 7 min 21 s | 9 min 22 s | 2 min 02 s | 2 min 17 s |
| TDC proof | 1 | 7 min 21 s | 8 min 38 s | 1 min 17 s | 1 min 04 s |
| other: build/libcheck/wt333__ss_100C_1v60.json | 1 | 11 min 25 s | 20 min 46 s | 9 min 21 s | 9 min 17 s |
| other: build/libcheck/wt333__tt_025C_1v80.json | 1 | 11 min 25 s | 20 min 39 s | 9 min 14 s | 9 min 19 s |
| router pin access | 2 | 20 min 40 s | 21 min 20 s | 40.1 s | 33.0 s |
| sign-off report | 1 | 20 min 46 s | 20 min 47 s | 0.3 s | 0.3 s |
| Liberty (both corners) | 1 | 20 min 47 s | 29 min 54 s | 9 min 07 s | 16 min 53 s |
| energy report | 1 | 21 min 20 s | 22 min 13 s | 53.1 s | 36.3 s |
| sign-off verdict (make verify) | 1 | 22 min 13 s | 22 min 14 s | 0.7 s | 0.3 s |
| datasheets | 1 | 29 min 54 s | 30 min 18 s | 24.2 s | 23.9 s |
| demo block: ORFS | 1 | 29 min 54 s | 31 min 57 s | 2 min 03 s | 2 min 14 s |
| synthesized block: ORFS with wt333 | 1 | 30 min 18 s | 36 min 03 s | 5 min 45 s | 6 min 02 s |
| Verilog | 1 | 31 min 57 s | 31 min 58 s | 0.3 s | 0.3 s |
| Liberty reference (converged step) | 2 | 31 min 58 s | 35 min 49 s | 3 min 51 s | 3 min 21 s |
| demo block: sign-off | 1 | 35 min 49 s | 35 min 58 s | 9.0 s | 8.4 s |
| logic check (extracted vs Verilog) | 88 | 35 min 58 s | 36 min 25 s | 48.0 s | 48.3 s |
| demo block: reports | 2 | 36 min 25 s | 36 min 27 s | 3.3 s | 3.2 s |
| synthesized block: sign-off | 1 | 36 min 27 s | 36 min 53 s | 25.9 s | 25.9 s |
| logic report | 1 | 36 min 27 s | 36 min 28 s | 0.3 s | 0.3 s |
| other: build/gen/reports/unmet.md | 1 | 36 min 53 s | 36 min 53 s | 0.2 s | 0.2 s |
| other: build/gen/reports/libcheck.md | 1 | 36 min 53 s | 36 min 53 s | 0.5 s | 0.5 s |
| pytest | 1 | 36 min 53 s | 42 min 05 s | 5 min 12 s | 5 min 02 s |

## Liberty, per cell and corner

76 timed jobs, 16 min 52 s CPU in all; most CPU first. Each job is one worker of the characteriser's pool (its own ngspice runs, one at a time).

| cell | corner | wall | CPU | share of the Liberty's CPU |
|---|---|---|---|---|
| edff_1 | ss_100C_1v60 | 2 min 27 s | 1 min 41 s | 10.0 % |
| edff_1 | tt_025C_1v80 | 1 min 52 s | 1 min 32 s | 9.1 % |
| tdc_tap | ss_100C_1v60 | 1 min 29 s | 1 min 27 s | 8.6 % |
| tdc_tap | tt_025C_1v80 | 1 min 20 s | 1 min 20 s | 7.9 % |
| dffr_1 | ss_100C_1v60 | 1 min 20 s | 1 min 18 s | 7.7 % |
| dffr_1 | tt_025C_1v80 | 1 min 09 s | 1 min 09 s | 6.8 % |
| fa_1 | tt_025C_1v80 | 1 min 04 s | 1 min 04 s | 6.3 % |
| fa_1 | ss_100C_1v60 | 1 min 06 s | 1 min 03 s | 6.2 % |
| dff_1 | ss_100C_1v60 | 36.7 s | 35.7 s | 3.5 % |
| dff_1 | tt_025C_1v80 | 33.3 s | 33.3 s | 3.3 % |
| ha_1 | ss_100C_1v60 | 18.6 s | 17.7 s | 1.7 % |
| ha_1 | tt_025C_1v80 | 16.6 s | 16.6 s | 1.6 % |
| dly_coarse | ss_100C_1v60 | 14.6 s | 14.0 s | 1.4 % |
| mux2_1 | ss_100C_1v60 | 13.7 s | 13.1 s | 1.3 % |
| dly_coarse | tt_025C_1v80 | 13.0 s | 13.0 s | 1.3 % |
| mux2_1 | tt_025C_1v80 | 12.8 s | 12.8 s | 1.3 % |
| aoi22_1 | ss_100C_1v60 | 13.3 s | 12.6 s | 1.2 % |
| oai22_1 | ss_100C_1v60 | 12.1 s | 11.6 s | 1.1 % |
| aoi22_1 | tt_025C_1v80 | 10.1 s | 10.1 s | 1.0 % |
| oai22_1 | tt_025C_1v80 | 9.7 s | 9.7 s | 1.0 % |
| xor2_1 | ss_100C_1v60 | 8.0 s | 7.7 s | 0.8 % |
| xor2_1 | tt_025C_1v80 | 7.2 s | 7.2 s | 0.7 % |
| xnor2_1 | ss_100C_1v60 | 7.3 s | 7.0 s | 0.7 % |
| dly_trim2 | ss_100C_1v60 | 6.9 s | 6.5 s | 0.6 % |
| xnor2_1 | tt_025C_1v80 | 6.3 s | 6.3 s | 0.6 % |
| nor3_1 | ss_100C_1v60 | 5.8 s | 5.6 s | 0.6 % |
| aoi21_1 | ss_100C_1v60 | 5.7 s | 5.4 s | 0.5 % |
| oai21_1 | ss_100C_1v60 | 5.6 s | 5.4 s | 0.5 % |
| dly_trim2 | tt_025C_1v80 | 5.3 s | 5.3 s | 0.5 % |
| nand3_1 | ss_100C_1v60 | 5.4 s | 5.2 s | 0.5 % |
| aoi21_1 | tt_025C_1v80 | 5.1 s | 5.0 s | 0.5 % |
| nor3_1 | tt_025C_1v80 | 4.9 s | 4.9 s | 0.5 % |
| oai21_1 | tt_025C_1v80 | 4.8 s | 4.8 s | 0.5 % |
| nand3_1 | tt_025C_1v80 | 4.6 s | 4.6 s | 0.5 % |
| buf_8 | tt_025C_1v80 | 4.5 s | 4.5 s | 0.4 % |
| buf_8 | ss_100C_1v60 | 4.5 s | 4.3 s | 0.4 % |
| clkbuf_8 | tt_025C_1v80 | 4.2 s | 4.2 s | 0.4 % |
| clkbuf_8 | ss_100C_1v60 | 4.3 s | 4.1 s | 0.4 % |
| einv_1 | ss_100C_1v60 | 4.1 s | 3.9 s | 0.4 % |
| einv_1 | tt_025C_1v80 | 3.9 s | 3.9 s | 0.4 % |
| or2_1 | ss_100C_1v60 | 3.8 s | 3.7 s | 0.4 % |
| or2_1 | tt_025C_1v80 | 3.7 s | 3.7 s | 0.4 % |
| nor2_2 | ss_100C_1v60 | 3.7 s | 3.5 s | 0.3 % |
| and2_1 | tt_025C_1v80 | 3.4 s | 3.4 s | 0.3 % |
| nand2_2 | ss_100C_1v60 | 3.5 s | 3.3 s | 0.3 % |
| nand2_2 | tt_025C_1v80 | 3.2 s | 3.2 s | 0.3 % |
| and2_1 | ss_100C_1v60 | 3.2 s | 3.1 s | 0.3 % |
| nor2_2 | tt_025C_1v80 | 3.1 s | 3.1 s | 0.3 % |
| clkbuf_4 | tt_025C_1v80 | 2.6 s | 2.6 s | 0.3 % |
| dly_trim1 | ss_100C_1v60 | 2.8 s | 2.6 s | 0.3 % |
| buf_4 | tt_025C_1v80 | 2.5 s | 2.5 s | 0.2 % |
| clkbuf_4 | ss_100C_1v60 | 2.6 s | 2.5 s | 0.2 % |
| dly_trim1 | tt_025C_1v80 | 2.5 s | 2.5 s | 0.2 % |
| inv_8 | ss_100C_1v60 | 2.6 s | 2.5 s | 0.2 % |
| buf_4 | ss_100C_1v60 | 2.5 s | 2.4 s | 0.2 % |
| inv_8 | tt_025C_1v80 | 2.4 s | 2.4 s | 0.2 % |
| nor2_1 | ss_100C_1v60 | 2.5 s | 2.4 s | 0.2 % |
| nand2_1 | ss_100C_1v60 | 2.4 s | 2.3 s | 0.2 % |
| nand2_1 | tt_025C_1v80 | 2.1 s | 2.1 s | 0.2 % |
| nor2_1 | tt_025C_1v80 | 2.1 s | 2.1 s | 0.2 % |
| buf_2 | tt_025C_1v80 | 1.8 s | 1.8 s | 0.2 % |
| buf_2 | ss_100C_1v60 | 1.8 s | 1.7 s | 0.2 % |
| inv_4 | ss_100C_1v60 | 1.6 s | 1.5 s | 0.1 % |
| inv_4 | tt_025C_1v80 | 1.5 s | 1.5 s | 0.1 % |
| buf_1 | ss_100C_1v60 | 1.3 s | 1.3 s | 0.1 % |
| buf_1 | tt_025C_1v80 | 1.2 s | 1.2 s | 0.1 % |
| clkbuf_1 | ss_100C_1v60 | 1.3 s | 1.2 s | 0.1 % |
| clkbuf_1 | tt_025C_1v80 | 1.2 s | 1.2 s | 0.1 % |
| inv_2 | ss_100C_1v60 | 1.1 s | 1.1 s | 0.1 % |
| inv_2 | tt_025C_1v80 | 1.0 s | 1.0 s | 0.1 % |
| inv_1 | ss_100C_1v60 | 0.8 s | 0.8 s | 0.1 % |
| inv_1 | tt_025C_1v80 | 0.8 s | 0.8 s | 0.1 % |
| tiehi | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| tiehi | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |
| tielo | ss_100C_1v60 | 0.1 s | 0.1 s | 0.0 % |
| tielo | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |

## Liberty: today's engine against the new

Today's engine is ee1d42a (the commit before issue 19), run first in a clean clone of it (build/bench/baseline): `make -j2 liberty` on the same 2 CPUs, HOME empty, every recipe line timed by the same wrapper. Its whole run: 34 min 57 s wall, 1 h 08 min CPU.

| stage of today's run | recipe lines | summed wall | CPU |
|---|---|---|---|
| make reading the Makefile | 1 | 0.0 s | 0.0 s |
| install (venv) | 6 | 15.0 s | 14.2 s |
| draw wt272 cells | 44 | 9.0 s | 8.8 s |
| retarget to wt333 | 1 | 3.1 s | 3.1 s |
| extraction with parasitics | 44 | 24.9 s | 23.8 s |
| LEF views | 1 | 0.4 s | 0.4 s |
| Liberty (both corners) | 1 | 34 min 21 s | 1 h 07 min |

The Liberty's CPU (its recipe, both shipped corners, from the timing logs): today's 1 h 07 min, the new 16 min 53 s: **0.2497** of today's (the target above). Summed over its jobs (each job's result.json): today's 1 h 07 min, the new 16 min 52 s: 0.2496 of today's.

Per job, 88 jobs of both shipped corners (tt_025C_1v80, ss_100C_1v60), most of today's CPU first; a cell with nothing to simulate has no time.

| cell | corner | today's CPU | new CPU | new / today's |
|---|---|---|---|---|
| edff_1 | ss_100C_1v60 | 4 min 50 s | 1 min 41 s | 0.3493 |
| fa_1 | ss_100C_1v60 | 4 min 40 s | 1 min 03 s | 0.2257 |
| edff_1 | tt_025C_1v80 | 4 min 08 s | 1 min 32 s | 0.3717 |
| fa_1 | tt_025C_1v80 | 3 min 42 s | 1 min 04 s | 0.2873 |
| tdc_tap | ss_100C_1v60 | 3 min 41 s | 1 min 27 s | 0.3939 |
| dffr_1 | ss_100C_1v60 | 3 min 27 s | 1 min 18 s | 0.3758 |
| tdc_tap | tt_025C_1v80 | 3 min 10 s | 1 min 20 s | 0.4227 |
| dffr_1 | tt_025C_1v80 | 2 min 55 s | 1 min 09 s | 0.3936 |
| aoi22_1 | tt_025C_1v80 | 2 min 14 s | 10.1 s | 0.0755 |
| oai22_1 | tt_025C_1v80 | 2 min 14 s | 9.7 s | 0.0726 |
| dff_1 | ss_100C_1v60 | 1 min 47 s | 35.7 s | 0.3330 |
| dff_1 | tt_025C_1v80 | 1 min 33 s | 33.3 s | 0.3581 |
| xnor2_1 | tt_025C_1v80 | 1 min 31 s | 6.3 s | 0.0693 |
| xor2_1 | tt_025C_1v80 | 1 min 29 s | 7.2 s | 0.0810 |
| ha_1 | ss_100C_1v60 | 1 min 29 s | 17.7 s | 0.1995 |
| dly_coarse | ss_100C_1v60 | 1 min 25 s | 14.0 s | 0.1655 |
| nor3_1 | ss_100C_1v60 | 1 min 18 s | 5.6 s | 0.0723 |
| ha_1 | tt_025C_1v80 | 1 min 10 s | 16.6 s | 0.2382 |
| dly_coarse | tt_025C_1v80 | 1 min 08 s | 13.0 s | 0.1901 |
| oai22_1 | ss_100C_1v60 | 1 min 06 s | 11.6 s | 0.1752 |
| mux2_1 | ss_100C_1v60 | 1 min 06 s | 13.1 s | 0.1988 |
| aoi22_1 | ss_100C_1v60 | 1 min 04 s | 12.6 s | 0.1978 |
| nor3_1 | tt_025C_1v80 | 1 min 01 s | 4.9 s | 0.0805 |
| oai21_1 | tt_025C_1v80 | 59.4 s | 4.8 s | 0.0808 |
| aoi21_1 | tt_025C_1v80 | 57.9 s | 5.0 s | 0.0864 |
| einv_1 | tt_025C_1v80 | 57.7 s | 3.9 s | 0.0676 |
| mux2_1 | tt_025C_1v80 | 52.4 s | 12.8 s | 0.2443 |
| xnor2_1 | ss_100C_1v60 | 44.0 s | 7.0 s | 0.1591 |
| xor2_1 | ss_100C_1v60 | 43.4 s | 7.7 s | 0.1774 |
| nor2_2 | tt_025C_1v80 | 40.2 s | 3.1 s | 0.0771 |
| oai21_1 | ss_100C_1v60 | 29.2 s | 5.4 s | 0.1849 |
| nand3_1 | ss_100C_1v60 | 28.9 s | 5.2 s | 0.1799 |
| aoi21_1 | ss_100C_1v60 | 28.4 s | 5.4 s | 0.1901 |
| einv_1 | ss_100C_1v60 | 28.1 s | 3.9 s | 0.1388 |
| dly_trim2 | ss_100C_1v60 | 24.3 s | 6.5 s | 0.2675 |
| nand3_1 | tt_025C_1v80 | 23.1 s | 4.6 s | 0.1991 |
| buf_8 | ss_100C_1v60 | 22.8 s | 4.3 s | 0.1886 |
| nor2_1 | tt_025C_1v80 | 22.4 s | 2.1 s | 0.0938 |
| clkbuf_8 | ss_100C_1v60 | 20.8 s | 4.1 s | 0.1971 |
| nand2_2 | ss_100C_1v60 | 19.7 s | 3.3 s | 0.1675 |
| nor2_2 | ss_100C_1v60 | 19.7 s | 3.5 s | 0.1777 |
| dly_trim2 | tt_025C_1v80 | 18.4 s | 5.3 s | 0.2880 |
| buf_8 | tt_025C_1v80 | 17.9 s | 4.5 s | 0.2514 |
| inv_8 | ss_100C_1v60 | 16.6 s | 2.5 s | 0.1506 |
| clkbuf_8 | tt_025C_1v80 | 16.3 s | 4.2 s | 0.2577 |
| nand2_2 | tt_025C_1v80 | 16.1 s | 3.2 s | 0.1988 |
| or2_1 | ss_100C_1v60 | 16.1 s | 3.7 s | 0.2298 |
| and2_1 | ss_100C_1v60 | 15.9 s | 3.1 s | 0.1950 |
| inv_8 | tt_025C_1v80 | 13.0 s | 2.4 s | 0.1846 |
| or2_1 | tt_025C_1v80 | 12.8 s | 3.7 s | 0.2891 |
| and2_1 | tt_025C_1v80 | 12.7 s | 3.4 s | 0.2677 |
| buf_4 | ss_100C_1v60 | 11.5 s | 2.4 s | 0.2087 |
| nor2_1 | ss_100C_1v60 | 11.1 s | 2.4 s | 0.2162 |
| nand2_1 | ss_100C_1v60 | 11.0 s | 2.3 s | 0.2091 |
| clkbuf_4 | ss_100C_1v60 | 10.5 s | 2.5 s | 0.2381 |
| dly_trim1 | ss_100C_1v60 | 9.8 s | 2.6 s | 0.2653 |
| nand2_1 | tt_025C_1v80 | 9.2 s | 2.1 s | 0.2283 |
| inv_4 | ss_100C_1v60 | 8.8 s | 1.5 s | 0.1705 |
| buf_4 | tt_025C_1v80 | 8.7 s | 2.5 s | 0.2874 |
| clkbuf_4 | tt_025C_1v80 | 8.5 s | 2.6 s | 0.3059 |
| dly_trim1 | tt_025C_1v80 | 7.8 s | 2.5 s | 0.3205 |
| buf_2 | ss_100C_1v60 | 7.1 s | 1.7 s | 0.2394 |
| inv_4 | tt_025C_1v80 | 6.9 s | 1.5 s | 0.2174 |
| buf_2 | tt_025C_1v80 | 5.7 s | 1.8 s | 0.3158 |
| buf_1 | ss_100C_1v60 | 5.1 s | 1.3 s | 0.2549 |
| clkbuf_1 | ss_100C_1v60 | 5.0 s | 1.2 s | 0.2400 |
| inv_2 | ss_100C_1v60 | 5.0 s | 1.1 s | 0.2200 |
| buf_1 | tt_025C_1v80 | 4.1 s | 1.2 s | 0.2927 |
| clkbuf_1 | tt_025C_1v80 | 4.1 s | 1.2 s | 0.2927 |
| inv_2 | tt_025C_1v80 | 3.9 s | 1.0 s | 0.2564 |
| inv_1 | ss_100C_1v60 | 3.0 s | 0.8 s | 0.2667 |
| inv_1 | tt_025C_1v80 | 2.5 s | 0.8 s | 0.3200 |
| tiehi | ss_100C_1v60 | 0.1 s | 0.1 s | 1.0000 |
| tiehi | tt_025C_1v80 | 0.1 s | 0.1 s | 1.0000 |
| tielo | ss_100C_1v60 | 0.1 s | 0.1 s | 1.0000 |
| tielo | tt_025C_1v80 | 0.1 s | 0.1 s | 1.0000 |
| diode | ss_100C_1v60 | - | - | - |
| diode | tt_025C_1v80 | - | - | - |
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

## Tests, per file

| file | tests | wall |
|---|---|---|
| tests/test_retarget.py | 225 | 49.4 s |
| tests/test_pin_access.py | 2 | 47.0 s |
| tests/test_energy.py | 9 | 42.2 s |
| tests/test_pool.py | 7 | 34.0 s |
| tests/test_datasheets.py | 9 | 28.6 s |
| tests/test_liberty.py | 29 | 26.8 s |
| tests/test_block.py | 20 | 21.0 s |
| tests/test_models.py | 5 | 13.7 s |
| tests/test_signoff_faults.py | 7 | 12.6 s |
| tests/test_synth.py | 21 | 4.3 s |
| tests/test_release.py | 3 | 4.2 s |
| tests/test_committed.py | 6 | 2.9 s |
| tests/test_libcheck.py | 62 | 2.9 s |
| tests/test_cell_faults.py | 3 | 2.7 s |
| tests/test_density.py | 3 | 2.2 s |
| tests/test_logic.py | 13 | 2.0 s |
| tests/test_markers.py | 120 | 2.0 s |
| tests/test_sizing.py | 54 | 1.8 s |
| tests/test_ngspice_runs.py | 12 | 1.5 s |
| tests/test_cli.py | 6 | 1.4 s |
| tests/test_views.py | 6 | 0.7 s |
| tests/test_flops.py | 5 | 0.7 s |
| tests/test_adder_map.py | 3 | 0.7 s |
| tests/test_verilog.py | 15 | 0.7 s |
| tests/test_runtime.py | 24 | 0.5 s |
| tests/test_runtime_engines.py | 9 | 0.5 s |
| tests/test_rules.py | 32 | 0.4 s |
| tests/test_antenna.py | 10 | 0.2 s |
| tests/test_engine.py | 41 | 0.2 s |
| tests/test_repeatable.py | 19 | 0.2 s |
| tests/test_reference.py | 14 | 0.1 s |
| tests/test_buffers.py | 16 | 0.1 s |
| tests/test_signoff_array.py | 2 | 0.1 s |
| tests/test_signoff_results.py | 445 | 0.1 s |
| tests/test_tdc.py | 20 | 0.0 s |
| tests/test_dco.py | 19 | 0.0 s |
| tests/test_unmet.py | 6 | 0.0 s |
| tests/test_extract.py | 2 | 0.0 s |
| tests/test_floors.py | 12 | 0.0 s |
