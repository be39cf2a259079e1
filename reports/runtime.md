# Runtime of the whole check

Written by `make bench` (witrack/runtime.py) from a clean clone of e796aab: `make -j2 test`, the run held to 2 CPUs of the machine (processor: AMD EPYC; `nproc` is 2), HOME empty. Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.

Whole run: **1 h 29 min** wall, 2 h 44 min CPU (1.84 cores busy on average).

## Targets

| figure | target | measured | met | origin of the target |
|---|---|---|---|---|
| whole check: `make test` from a clean clone, 2 jobs on 2 cores | <= 1 h 00 min | 1 h 29 min | no | the statement of work: 60 minutes on 2 cores for the whole check |
| `bash .ci/run` on a clean clone on 2 cores (measured: its `make -j2 test`) | <= 45 min 00 s | 1 h 29 min | no | issue 19: the whole CI run within 45 minutes on 2 cores |
| Liberty CPU, new engine over today's (both shipped corners) | <= 0.3333 | 1.0359 | no | issue 19: one characterisation engine at a third of today's CPU |
| sizing study (docs/sizing.md) | <= 1 min 00 s | 2.8 s | yes | tests/test_sizing.py held it under 60 s until issue 18 |
| TDC proof, both corners (reports/tdc.md) | <= 3 min 00 s | 2 min 31 s | yes | tests/test_tdc.py's stated target, 3 min on 2 cores |
| retarget of every cell to wt333 (one run) | <= 20.0 s | 3.6 s | yes | tests/test_retarget.py held it under 20 s until issue 18 |

## Stages

In the order they started. A stage's jobs overlap each other and other stages under -j, so its span (first start to last end) and its summed wall differ.

| stage | recipe lines | start | end | summed wall | CPU |
|---|---|---|---|---|---|
| make reading the Makefile | 6 | 0.0 s | 1.2 s | 1.0 s | 1.0 s |
| install (venv) | 6 | 1.3 s | 30.9 s | 29.4 s | 28.0 s |
| draw wt272 cells | 44 | 30.9 s | 43.6 s | 14.4 s | 14.1 s |
| sign-off: tapped | 88 | 37.9 s | 15 min 47 s | 31.0 s | 29.0 s |
| sign-off: drc_magic | 88 | 38.0 s | 15 min 49 s | 2 min 20 s | 2 min 10 s |
| sign-off: drc_klayout | 88 | 38.3 s | 15 min 54 s | 7 min 36 s | 7 min 00 s |
| sign-off: lvs | 88 | 39.7 s | 15 min 51 s | 1 min 25 s | 1 min 16 s |
| sign-off: xor | 88 | 40.7 s | 15 min 51 s | 37.3 s | 34.6 s |
| sign-off: markers | 88 | 41.3 s | 15 min 51 s | 30.0 s | 28.4 s |
| LEF views | 4 | 43.6 s | 15 min 57 s | 1.5 s | 1.5 s |
| sizing study | 1 | 44.2 s | 47.1 s | 2.8 s | 3.5 s |
| extraction with parasitics | 80 | 44.4 s | 16 min 04 s | 1 min 02 s | 1 min 01 s |
| energy benches | 432 | 59.6 s | 16 min 29 s | 4 min 29 s | 4 min 25 s |
| synthesized block: ORFS with kit hs | 1 | 1 min 46 s | 7 min 43 s | 5 min 58 s | 6 min 49 s |
| sign-off: arrays (Magic, KLayout) | 4 | 8 min 11 s | 16 min 02 s | 22.4 s | 22.1 s |
| retarget to wt333 | 1 | 8 min 15 s | 8 min 19 s | 3.6 s | 3.6 s |
| DCO proof | 1 | 9 min 42 s | 13 min 18 s | 3 min 35 s | 3 min 50 s |
| TDC proof | 1 | 9 min 44 s | 12 min 15 s | 2 min 31 s | 2 min 16 s |
| router pin access | 2 | 16 min 29 s | 17 min 54 s | 1 min 25 s | 53.6 s |
| sign-off report | 1 | 16 min 29 s | 16 min 29 s | 0.5 s | 0.5 s |
| Liberty (both corners) | 1 | 16 min 29 s | 1 h 09 min | 52 min 45 s | 1 h 42 min |
| energy report | 1 | 17 min 54 s | 19 min 16 s | 1 min 23 s | 50.0 s |
| sign-off verdict (make verify) | 1 | 19 min 16 s | 19 min 18 s | 1.2 s | 0.5 s |
| demo block: ORFS | 1 | 1 h 09 min | 1 h 12 min | 3 min 31 s | 3 min 51 s |
| datasheets | 1 | 1 h 09 min | 1 h 10 min | 48.9 s | 43.5 s |
| synthesized block: ORFS with wt333 | 1 | 1 h 10 min | 1 h 18 min | 8 min 32 s | 10 min 36 s |
| Verilog | 1 | 1 h 12 min | 1 h 12 min | 0.6 s | 0.6 s |
| demo block: sign-off | 1 | 1 h 12 min | 1 h 13 min | 14.8 s | 13.4 s |
| logic check (extracted vs Verilog) | 88 | 1 h 13 min | 1 h 14 min | 1 min 44 s | 1 min 20 s |
| demo block: reports | 2 | 1 h 14 min | 1 h 14 min | 5.7 s | 5.5 s |
| logic report | 1 | 1 h 14 min | 1 h 14 min | 0.5 s | 0.5 s |
| synthesized block: sign-off | 1 | 1 h 18 min | 1 h 19 min | 49.1 s | 49.1 s |
| synthesized block: report | 1 | 1 h 19 min | 1 h 19 min | 0.3 s | 0.3 s |
| pytest | 1 | 1 h 19 min | 1 h 29 min | 9 min 47 s | 10 min 24 s |

## Liberty, per cell and corner

76 timed jobs, 1 h 42 min CPU in all; most CPU first. Each job is one worker of the characteriser's pool (its own ngspice runs, one at a time).

| cell | corner | wall | CPU | share of the Liberty's CPU |
|---|---|---|---|---|
| fa_1 | tt_025C_1v80 | 11 min 26 s | 11 min 24 s | 11.1 % |
| fa_1 | ss_100C_1v60 | 10 min 57 s | 10 min 52 s | 10.6 % |
| edff_1 | ss_100C_1v60 | 8 min 12 s | 6 min 48 s | 6.6 % |
| tdc_tap | ss_100C_1v60 | 6 min 06 s | 6 min 01 s | 5.9 % |
| edff_1 | tt_025C_1v80 | 5 min 52 s | 5 min 28 s | 5.3 % |
| tdc_tap | tt_025C_1v80 | 5 min 12 s | 5 min 11 s | 5.1 % |
| dffr_1 | ss_100C_1v60 | 5 min 12 s | 5 min 07 s | 5.0 % |
| dffr_1 | tt_025C_1v80 | 4 min 17 s | 4 min 17 s | 4.2 % |
| dff_1 | ss_100C_1v60 | 2 min 23 s | 2 min 21 s | 2.3 % |
| ha_1 | ss_100C_1v60 | 2 min 04 s | 2 min 02 s | 2.0 % |
| dly_coarse | ss_100C_1v60 | 2 min 06 s | 2 min 02 s | 2.0 % |
| dff_1 | tt_025C_1v80 | 1 min 58 s | 1 min 57 s | 1.9 % |
| mux2_1 | ss_100C_1v60 | 2 min 00 s | 1 min 54 s | 1.8 % |
| ha_1 | tt_025C_1v80 | 1 min 54 s | 1 min 53 s | 1.8 % |
| dly_coarse | tt_025C_1v80 | 1 min 56 s | 1 min 53 s | 1.8 % |
| mux2_1 | tt_025C_1v80 | 1 min 44 s | 1 min 43 s | 1.7 % |
| oai22_1 | ss_100C_1v60 | 1 min 42 s | 1 min 41 s | 1.6 % |
| aoi22_1 | ss_100C_1v60 | 1 min 40 s | 1 min 39 s | 1.6 % |
| oai22_1 | tt_025C_1v80 | 1 min 25 s | 1 min 25 s | 1.4 % |
| aoi22_1 | tt_025C_1v80 | 1 min 18 s | 1 min 18 s | 1.3 % |
| xor2_1 | ss_100C_1v60 | 1 min 08 s | 1 min 05 s | 1.1 % |
| xor2_1 | tt_025C_1v80 | 1 min 00 s | 59.3 s | 1.0 % |
| xnor2_1 | ss_100C_1v60 | 58.8 s | 58.1 s | 0.9 % |
| nor3_1 | ss_100C_1v60 | 55.4 s | 55.0 s | 0.9 % |
| xnor2_1 | tt_025C_1v80 | 52.0 s | 51.8 s | 0.8 % |
| nand3_1 | ss_100C_1v60 | 52.2 s | 50.3 s | 0.8 % |
| nor3_1 | tt_025C_1v80 | 47.3 s | 47.2 s | 0.8 % |
| einv_1 | ss_100C_1v60 | 45.7 s | 45.5 s | 0.7 % |
| nand3_1 | tt_025C_1v80 | 46.2 s | 44.6 s | 0.7 % |
| oai21_1 | ss_100C_1v60 | 44.6 s | 44.2 s | 0.7 % |
| dly_trim2 | ss_100C_1v60 | 42.4 s | 41.2 s | 0.7 % |
| dly_trim2 | tt_025C_1v80 | 39.5 s | 39.0 s | 0.6 % |
| aoi21_1 | ss_100C_1v60 | 39.2 s | 38.9 s | 0.6 % |
| einv_1 | tt_025C_1v80 | 39.1 s | 38.9 s | 0.6 % |
| oai21_1 | tt_025C_1v80 | 37.8 s | 37.5 s | 0.6 % |
| clkbuf_8 | ss_100C_1v60 | 36.4 s | 35.0 s | 0.6 % |
| buf_8 | tt_025C_1v80 | 34.3 s | 34.1 s | 0.6 % |
| buf_8 | ss_100C_1v60 | 34.1 s | 33.3 s | 0.5 % |
| clkbuf_8 | tt_025C_1v80 | 33.5 s | 33.1 s | 0.5 % |
| aoi21_1 | tt_025C_1v80 | 33.1 s | 33.0 s | 0.5 % |
| nand2_2 | ss_100C_1v60 | 33.8 s | 32.7 s | 0.5 % |
| nor2_2 | ss_100C_1v60 | 32.1 s | 31.7 s | 0.5 % |
| nor2_2 | tt_025C_1v80 | 29.8 s | 29.6 s | 0.5 % |
| nand2_2 | tt_025C_1v80 | 29.1 s | 28.9 s | 0.5 % |
| inv_8 | ss_100C_1v60 | 30.4 s | 28.4 s | 0.5 % |
| or2_1 | ss_100C_1v60 | 28.9 s | 28.4 s | 0.5 % |
| inv_8 | tt_025C_1v80 | 26.1 s | 25.4 s | 0.4 % |
| clkbuf_4 | ss_100C_1v60 | 25.4 s | 23.9 s | 0.4 % |
| or2_1 | tt_025C_1v80 | 23.9 s | 23.7 s | 0.4 % |
| and2_1 | ss_100C_1v60 | 22.8 s | 22.5 s | 0.4 % |
| clkbuf_4 | tt_025C_1v80 | 22.7 s | 22.1 s | 0.4 % |
| nor2_1 | ss_100C_1v60 | 22.3 s | 21.5 s | 0.3 % |
| and2_1 | tt_025C_1v80 | 21.6 s | 21.4 s | 0.3 % |
| nand2_1 | ss_100C_1v60 | 21.9 s | 20.7 s | 0.3 % |
| buf_4 | ss_100C_1v60 | 20.8 s | 20.4 s | 0.3 % |
| dly_trim1 | ss_100C_1v60 | 20.7 s | 20.2 s | 0.3 % |
| nor2_1 | tt_025C_1v80 | 20.3 s | 20.0 s | 0.3 % |
| buf_4 | tt_025C_1v80 | 19.7 s | 19.6 s | 0.3 % |
| nand2_1 | tt_025C_1v80 | 20.0 s | 19.3 s | 0.3 % |
| dly_trim1 | tt_025C_1v80 | 19.2 s | 19.0 s | 0.3 % |
| inv_4 | ss_100C_1v60 | 19.5 s | 18.4 s | 0.3 % |
| inv_4 | tt_025C_1v80 | 18.5 s | 17.5 s | 0.3 % |
| buf_2 | ss_100C_1v60 | 15.8 s | 15.5 s | 0.3 % |
| buf_2 | tt_025C_1v80 | 15.3 s | 15.2 s | 0.2 % |
| clkbuf_1 | ss_100C_1v60 | 13.9 s | 13.7 s | 0.2 % |
| inv_2 | ss_100C_1v60 | 14.2 s | 13.3 s | 0.2 % |
| clkbuf_1 | tt_025C_1v80 | 12.9 s | 12.8 s | 0.2 % |
| inv_2 | tt_025C_1v80 | 12.8 s | 12.4 s | 0.2 % |
| buf_1 | tt_025C_1v80 | 12.2 s | 12.1 s | 0.2 % |
| buf_1 | ss_100C_1v60 | 12.2 s | 12.0 s | 0.2 % |
| inv_1 | ss_100C_1v60 | 11.4 s | 11.2 s | 0.2 % |
| inv_1 | tt_025C_1v80 | 10.4 s | 10.3 s | 0.2 % |
| tiehi | ss_100C_1v60 | 0.2 s | 0.2 s | 0.0 % |
| tiehi | tt_025C_1v80 | 0.2 s | 0.2 s | 0.0 % |
| tielo | ss_100C_1v60 | 0.2 s | 0.2 s | 0.0 % |
| tielo | tt_025C_1v80 | 0.1 s | 0.1 s | 0.0 % |

## Liberty: today's engine against the new

Today's engine is ee1d42a (the commit before issue 19), run first in a clean clone of it (build/bench/baseline): `make -j2 liberty` on the same 2 CPUs, HOME empty, every recipe line timed by the same wrapper. Its whole run: 51 min 50 s wall, 1 h 40 min CPU.

| stage of today's run | recipe lines | summed wall | CPU |
|---|---|---|---|
| make reading the Makefile | 1 | 0.0 s | 0.0 s |
| install (venv) | 6 | 28.6 s | 26.9 s |
| draw wt272 cells | 44 | 16.6 s | 16.0 s |
| retarget to wt333 | 1 | 6.5 s | 6.2 s |
| extraction with parasitics | 44 | 43.8 s | 42.5 s |
| LEF views | 1 | 0.7 s | 0.6 s |
| Liberty (both corners) | 1 | 50 min 42 s | 1 h 38 min |

The Liberty's CPU (its recipe, both shipped corners, from the timing logs): today's 1 h 38 min, the new 1 h 42 min: **1.0359** of today's (the target above). Summed over its jobs (each job's result.json): today's 1 h 38 min, the new 1 h 42 min: 1.0361 of today's.

Per job, 88 jobs of both shipped corners (tt_025C_1v80, ss_100C_1v60), most of today's CPU first; a cell with nothing to simulate has no time.

| cell | corner | today's CPU | new CPU | new / today's |
|---|---|---|---|---|
| edff_1 | ss_100C_1v60 | 6 min 45 s | 6 min 48 s | 1.0082 |
| fa_1 | ss_100C_1v60 | 6 min 43 s | 10 min 52 s | 1.6187 |
| tdc_tap | ss_100C_1v60 | 5 min 57 s | 6 min 01 s | 1.0109 |
| dffr_1 | ss_100C_1v60 | 5 min 51 s | 5 min 07 s | 0.8730 |
| edff_1 | tt_025C_1v80 | 5 min 48 s | 5 min 28 s | 0.9425 |
| fa_1 | tt_025C_1v80 | 5 min 10 s | 11 min 24 s | 2.2072 |
| dffr_1 | tt_025C_1v80 | 5 min 05 s | 4 min 17 s | 0.8416 |
| tdc_tap | tt_025C_1v80 | 5 min 00 s | 5 min 11 s | 1.0391 |
| oai22_1 | tt_025C_1v80 | 3 min 29 s | 1 min 25 s | 0.4054 |
| aoi22_1 | tt_025C_1v80 | 2 min 53 s | 1 min 18 s | 0.4500 |
| dff_1 | ss_100C_1v60 | 2 min 46 s | 2 min 21 s | 0.8487 |
| dff_1 | tt_025C_1v80 | 2 min 15 s | 1 min 57 s | 0.8663 |
| ha_1 | ss_100C_1v60 | 2 min 13 s | 2 min 02 s | 0.9178 |
| xnor2_1 | tt_025C_1v80 | 2 min 11 s | 51.8 s | 0.3966 |
| xor2_1 | tt_025C_1v80 | 2 min 08 s | 59.3 s | 0.4629 |
| oai22_1 | ss_100C_1v60 | 1 min 50 s | 1 min 41 s | 0.9155 |
| dly_coarse | ss_100C_1v60 | 1 min 47 s | 2 min 02 s | 1.1407 |
| ha_1 | tt_025C_1v80 | 1 min 40 s | 1 min 53 s | 1.1329 |
| nor3_1 | ss_100C_1v60 | 1 min 34 s | 55.0 s | 0.5839 |
| oai21_1 | tt_025C_1v80 | 1 min 34 s | 37.5 s | 0.4006 |
| dly_coarse | tt_025C_1v80 | 1 min 26 s | 1 min 53 s | 1.3148 |
| aoi22_1 | ss_100C_1v60 | 1 min 26 s | 1 min 39 s | 1.1564 |
| mux2_1 | ss_100C_1v60 | 1 min 25 s | 1 min 54 s | 1.3337 |
| aoi21_1 | tt_025C_1v80 | 1 min 23 s | 33.0 s | 0.3962 |
| einv_1 | tt_025C_1v80 | 1 min 19 s | 38.9 s | 0.4943 |
| nor3_1 | tt_025C_1v80 | 1 min 16 s | 47.2 s | 0.6252 |
| xnor2_1 | ss_100C_1v60 | 1 min 12 s | 58.1 s | 0.8047 |
| mux2_1 | tt_025C_1v80 | 1 min 05 s | 1 min 43 s | 1.5868 |
| xor2_1 | ss_100C_1v60 | 1 min 03 s | 1 min 05 s | 1.0300 |
| nor2_2 | tt_025C_1v80 | 48.8 s | 29.6 s | 0.6066 |
| einv_1 | ss_100C_1v60 | 46.8 s | 45.5 s | 0.9722 |
| nand3_1 | ss_100C_1v60 | 45.1 s | 50.3 s | 1.1153 |
| aoi21_1 | ss_100C_1v60 | 44.0 s | 38.9 s | 0.8841 |
| oai21_1 | ss_100C_1v60 | 41.6 s | 44.2 s | 1.0625 |
| nand3_1 | tt_025C_1v80 | 37.4 s | 44.6 s | 1.1925 |
| nand2_2 | ss_100C_1v60 | 33.1 s | 32.7 s | 0.9879 |
| nor2_1 | tt_025C_1v80 | 30.8 s | 20.0 s | 0.6494 |
| nand2_2 | tt_025C_1v80 | 30.1 s | 28.9 s | 0.9601 |
| dly_trim2 | ss_100C_1v60 | 29.2 s | 41.2 s | 1.4110 |
| inv_8 | ss_100C_1v60 | 28.9 s | 28.4 s | 0.9827 |
| or2_1 | ss_100C_1v60 | 27.8 s | 28.4 s | 1.0216 |
| buf_8 | ss_100C_1v60 | 26.0 s | 33.3 s | 1.2808 |
| clkbuf_8 | ss_100C_1v60 | 24.7 s | 35.0 s | 1.4170 |
| inv_8 | tt_025C_1v80 | 24.1 s | 25.4 s | 1.0539 |
| nor2_2 | ss_100C_1v60 | 24.0 s | 31.7 s | 1.3208 |
| and2_1 | ss_100C_1v60 | 22.7 s | 22.5 s | 0.9912 |
| buf_8 | tt_025C_1v80 | 22.7 s | 34.1 s | 1.5022 |
| dly_trim2 | tt_025C_1v80 | 22.0 s | 39.0 s | 1.7727 |
| or2_1 | tt_025C_1v80 | 21.0 s | 23.7 s | 1.1286 |
| clkbuf_8 | tt_025C_1v80 | 19.1 s | 33.1 s | 1.7330 |
| and2_1 | tt_025C_1v80 | 18.9 s | 21.4 s | 1.1323 |
| nand2_1 | ss_100C_1v60 | 18.5 s | 20.7 s | 1.1189 |
| nor2_1 | ss_100C_1v60 | 17.2 s | 21.5 s | 1.2500 |
| nand2_1 | tt_025C_1v80 | 14.5 s | 19.3 s | 1.3310 |
| clkbuf_4 | ss_100C_1v60 | 13.0 s | 23.9 s | 1.8385 |
| dly_trim1 | ss_100C_1v60 | 12.4 s | 20.2 s | 1.6290 |
| buf_4 | ss_100C_1v60 | 12.3 s | 20.4 s | 1.6585 |
| buf_4 | tt_025C_1v80 | 12.2 s | 19.6 s | 1.6066 |
| inv_4 | tt_025C_1v80 | 12.0 s | 17.5 s | 1.4583 |
| inv_4 | ss_100C_1v60 | 11.9 s | 18.4 s | 1.5462 |
| dly_trim1 | tt_025C_1v80 | 10.1 s | 19.0 s | 1.8812 |
| clkbuf_4 | tt_025C_1v80 | 9.5 s | 22.1 s | 2.3263 |
| buf_1 | ss_100C_1v60 | 8.9 s | 12.0 s | 1.3483 |
| buf_2 | ss_100C_1v60 | 8.5 s | 15.5 s | 1.8235 |
| inv_2 | ss_100C_1v60 | 7.9 s | 13.3 s | 1.6835 |
| inv_2 | tt_025C_1v80 | 7.4 s | 12.4 s | 1.6757 |
| clkbuf_1 | ss_100C_1v60 | 7.0 s | 13.7 s | 1.9571 |
| buf_2 | tt_025C_1v80 | 6.4 s | 15.2 s | 2.3750 |
| inv_1 | ss_100C_1v60 | 6.3 s | 11.2 s | 1.7778 |
| buf_1 | tt_025C_1v80 | 5.1 s | 12.1 s | 2.3725 |
| clkbuf_1 | tt_025C_1v80 | 4.5 s | 12.8 s | 2.8444 |
| inv_1 | tt_025C_1v80 | 2.9 s | 10.3 s | 3.5517 |
| tiehi | ss_100C_1v60 | 0.2 s | 0.2 s | 1.0000 |
| tiehi | tt_025C_1v80 | 0.2 s | 0.2 s | 1.0000 |
| tielo | tt_025C_1v80 | 0.2 s | 0.1 s | 0.5000 |
| tielo | ss_100C_1v60 | 0.1 s | 0.2 s | 2.0000 |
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
| tests/test_retarget.py | 225 | 1 min 45 s |
| tests/test_pin_access.py | 2 | 1 min 35 s |
| tests/test_liberty.py | 29 | 1 min 13 s |
| tests/test_energy.py | 9 | 1 min 12 s |
| tests/test_pool.py | 7 | 53.4 s |
| tests/test_datasheets.py | 9 | 44.2 s |
| tests/test_block.py | 20 | 34.5 s |
| tests/test_models.py | 5 | 31.0 s |
| tests/test_signoff_faults.py | 7 | 24.8 s |
| tests/test_release.py | 3 | 7.5 s |
| tests/test_synth.py | 21 | 6.5 s |
| tests/test_density.py | 3 | 4.1 s |
| tests/test_logic.py | 13 | 3.9 s |
| tests/test_committed.py | 6 | 3.7 s |
| tests/test_cell_faults.py | 3 | 3.7 s |
| tests/test_markers.py | 120 | 3.6 s |
| tests/test_ngspice_runs.py | 11 | 3.0 s |
| tests/test_sizing.py | 54 | 2.5 s |
| tests/test_cli.py | 6 | 1.7 s |
| tests/test_verilog.py | 15 | 1.4 s |
| tests/test_flops.py | 5 | 1.2 s |
| tests/test_views.py | 6 | 1.0 s |
| tests/test_adder_map.py | 3 | 1.0 s |
| tests/test_runtime.py | 24 | 0.9 s |
| tests/test_runtime_engines.py | 9 | 0.9 s |
| tests/test_rules.py | 32 | 0.9 s |
| tests/test_repeatable.py | 19 | 0.5 s |
| tests/test_signoff_results.py | 445 | 0.5 s |
| tests/test_antenna.py | 10 | 0.3 s |
| tests/test_buffers.py | 16 | 0.2 s |
| tests/test_signoff_array.py | 2 | 0.2 s |
| tests/test_dco.py | 19 | 0.0 s |
| tests/test_tdc.py | 20 | 0.0 s |
| tests/test_engine.py | 22 | 0.0 s |
| tests/test_unmet.py | 6 | 0.0 s |
| tests/test_floors.py | 12 | 0.0 s |
| tests/test_extract.py | 2 | 0.0 s |
