# Liberty check: every entry against a simulation that shares no code with the characteriser

Written by `python -m witrack.libcheck report` (witrack/libcheck/, issue 20) from its own circuits on
the extracted netlists (build/<library>/pex), each read once by an ngspice session that reruns it
for every experiment (issue 36): the arcs and their sensitising states come from each
cell's function, ff and three_state groups, every table is re-simulated at an edge point (first
row, last column; a 1-D table its last point) and an inner one (row n/2, column m/2 - 1; 1-D n/2).
Ratio = Liberty / found; found = the worst state (delays, transitions, constraints), the state
the `when` names (leakage, input-pin power), or the nearer end of the states' span (output
energy, pin capacitance). Tolerance per entry type, |Liberty - found| <= rel x |found| + abs:

| entry type | rel | abs (Liberty units) |
|---|---|---|
| delay | 5% | 0.002 |
| transition | 6% | 0.003 |
| power | 8% | 0.0005 |
| pin_power | 10% | 0.0002 |
| capacitance | 5% | 1e-05 |
| leakage | 10% | 2e-06 |
| constraint | 5% | 0.005 |
| mpw | 5% | 0.005 |
| timing_sense | equal to the function's (and the simulated output's direction) | |

## Summary

| Liberty | cells | entries | within tolerance | out |
|---|---|---|---|---|
| wt333__ss_100C_1v60.lib | 39 | 2151 | 2093 | 58 |
| wt333__tt_025C_1v80.lib | 39 | 2151 | 2090 | 61 |

## wt333__ss_100C_1v60.lib

| entry type | entries | within tolerance | ratio range | worst ratio |
|---|---|---|---|---|
| delay | 304 | 298 | 0.905 .. 1.063 | 0.905 |
| transition | 302 | 301 | 0.912 .. 1.013 | 0.912 |
| power | 296 | 296 | 0.026 .. 1.598 | 0.026 |
| pin_power | 620 | 588 | 0.536 .. 3.568 | 3.568 |
| capacitance | 234 | 234 | 0.990 .. 1.031 | 1.031 |
| leakage | 250 | 250 | 0.997 .. 1.010 | 1.010 |
| constraint | 48 | 44 | 0.878 .. 2.598 | 2.598 |
| mpw | 20 | 5 | 0.764 .. 1.355 | 1.355 |
| timing_sense | 77 | 77 | - | - |

| cell | entry type | entries | points | worst ratio | verdict |
|---|---|---|---|---|---|
| wt333__and2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__and2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.993 | pass |
| wt333__and2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.988 | pass |
| wt333__and2_1 | pin_power | 8 | 0.11; 1.2 | 1.027 | pass |
| wt333__and2_1 | capacitance | 6 | - | 1.003 | pass |
| wt333__and2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__and2_1 | timing_sense | 2 | - | - | pass |
| wt333__aoi21_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__aoi21_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.997 | pass |
| wt333__aoi21_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.267 | pass |
| wt333__aoi21_1 | pin_power | 28 | 0.11; 1.2 | 2.667 | 2 out |
| wt333__aoi21_1 | capacitance | 9 | - | 1.008 | pass |
| wt333__aoi21_1 | leakage | 9 | - | 1.000 | pass |
| wt333__aoi21_1 | timing_sense | 3 | - | - | pass |
| wt333__aoi22_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.905 | 2 out |
| wt333__aoi22_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__aoi22_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.026 | pass |
| wt333__aoi22_1 | pin_power | 80 | 0.11; 1.2 | 3.568 | 4 out |
| wt333__aoi22_1 | capacitance | 12 | - | 1.007 | pass |
| wt333__aoi22_1 | leakage | 17 | - | 1.000 | pass |
| wt333__aoi22_1 | timing_sense | 4 | - | - | pass |
| wt333__buf_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__buf_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.990 | pass |
| wt333__buf_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__buf_1 | capacitance | 3 | - | 1.003 | pass |
| wt333__buf_1 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_1 | timing_sense | 1 | - | - | pass |
| wt333__buf_2 | delay | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.002 | pass |
| wt333__buf_2 | transition | 4 | 0.01, 0.116; 0.11, 0.0048 | 0.992 | pass |
| wt333__buf_2 | power | 4 | 0.01, 0.116; 0.11, 0.0048 | 0.999 | pass |
| wt333__buf_2 | capacitance | 3 | - | 1.004 | pass |
| wt333__buf_2 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_2 | timing_sense | 1 | - | - | pass |
| wt333__buf_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.001 | pass |
| wt333__buf_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.994 | pass |
| wt333__buf_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.000 | pass |
| wt333__buf_4 | capacitance | 3 | - | 1.004 | pass |
| wt333__buf_4 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_4 | timing_sense | 1 | - | - | pass |
| wt333__buf_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.002 | pass |
| wt333__buf_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.992 | pass |
| wt333__buf_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.999 | pass |
| wt333__buf_8 | capacitance | 3 | - | 1.005 | pass |
| wt333__buf_8 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_8 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__clkbuf_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.990 | pass |
| wt333__clkbuf_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__clkbuf_1 | capacitance | 3 | - | 1.003 | pass |
| wt333__clkbuf_1 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_1 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.001 | pass |
| wt333__clkbuf_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.994 | pass |
| wt333__clkbuf_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.000 | pass |
| wt333__clkbuf_4 | capacitance | 3 | - | 1.004 | pass |
| wt333__clkbuf_4 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_4 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.001 | pass |
| wt333__clkbuf_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.992 | pass |
| wt333__clkbuf_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.000 | pass |
| wt333__clkbuf_8 | capacitance | 3 | - | 1.005 | pass |
| wt333__clkbuf_8 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_8 | timing_sense | 1 | - | - | pass |
| wt333__dff_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__dff_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.999 | pass |
| wt333__dff_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__dff_1 | pin_power | 24 | 0.11; 1.2 | 0.962 | pass |
| wt333__dff_1 | capacitance | 6 | - | 1.003 | pass |
| wt333__dff_1 | leakage | 9 | - | 1.005 | pass |
| wt333__dff_1 | constraint | 8 | 0.01, 1.2; 0.11, 0.01 | 1.016 | pass |
| wt333__dff_1 | mpw | 4 | 0.11; 1.2 | 1.355 | 4 out |
| wt333__dff_1 | timing_sense | 1 | - | - | pass |
| wt333__dffr_1 | delay | 6 | 0.01, 0.058; 0.11, 0.0024 | 0.934 | 1 out |
| wt333__dffr_1 | transition | 6 | 0.01, 0.058; 0.11, 0.0024 | 0.937 | pass |
| wt333__dffr_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.004 | pass |
| wt333__dffr_1 | pin_power | 56 | 0.11; 1.2 | 0.966 | pass |
| wt333__dffr_1 | capacitance | 9 | - | 1.003 | pass |
| wt333__dffr_1 | leakage | 13 | - | 1.009 | pass |
| wt333__dffr_1 | constraint | 12 | 0.01, 1.2; 0.11, 0.01 | 0.978 | pass |
| wt333__dffr_1 | mpw | 6 | 0.11; 1.2 | 0.765 | 4 out |
| wt333__dffr_1 | timing_sense | 2 | - | - | pass |
| wt333__diode | capacitance | 3 | - | 0.991 | pass |
| wt333__dly_coarse | delay | 20 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__dly_coarse | transition | 20 | 0.01, 0.058; 0.11, 0.0024 | 0.998 | pass |
| wt333__dly_coarse | power | 20 | 0.01, 0.058; 0.11, 0.0024 | 1.021 | pass |
| wt333__dly_coarse | pin_power | 16 | 0.11; 1.2 | 1.036 | pass |
| wt333__dly_coarse | capacitance | 9 | - | 1.003 | pass |
| wt333__dly_coarse | leakage | 9 | - | 1.000 | pass |
| wt333__dly_coarse | timing_sense | 5 | - | - | pass |
| wt333__dly_trim1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__dly_trim1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.995 | pass |
| wt333__dly_trim1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__dly_trim1 | pin_power | 8 | 0.11; 1.2 | 1.060 | pass |
| wt333__dly_trim1 | capacitance | 6 | - | 0.990 | pass |
| wt333__dly_trim1 | leakage | 5 | - | 1.000 | pass |
| wt333__dly_trim1 | timing_sense | 1 | - | - | pass |
| wt333__dly_trim2 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__dly_trim2 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.991 | pass |
| wt333__dly_trim2 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__dly_trim2 | pin_power | 32 | 0.11; 1.2 | 1.059 | pass |
| wt333__dly_trim2 | capacitance | 9 | - | 0.990 | pass |
| wt333__dly_trim2 | leakage | 9 | - | 1.000 | pass |
| wt333__dly_trim2 | timing_sense | 1 | - | - | pass |
| wt333__edff_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.995 | pass |
| wt333__edff_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.998 | pass |
| wt333__edff_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.006 | pass |
| wt333__edff_1 | pin_power | 88 | 0.11; 1.2 | 0.536 | pass |
| wt333__edff_1 | capacitance | 9 | - | 1.006 | pass |
| wt333__edff_1 | leakage | 17 | - | 1.010 | pass |
| wt333__edff_1 | constraint | 16 | 0.01, 1.2; 0.11, 0.01 | 2.598 | 4 out |
| wt333__edff_1 | mpw | 4 | 0.11; 1.2 | 1.345 | 3 out |
| wt333__edff_1 | timing_sense | 1 | - | - | pass |
| wt333__einv_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.940 | 1 out |
| wt333__einv_1 | transition | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.991 | pass |
| wt333__einv_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.090 | pass |
| wt333__einv_1 | pin_power | 4 | 0.11; 1.2 | 1.111 | pass |
| wt333__einv_1 | capacitance | 9 | - | 1.031 | pass |
| wt333__einv_1 | leakage | 5 | - | 1.000 | pass |
| wt333__einv_1 | timing_sense | 3 | - | - | pass |
| wt333__fa_1 | delay | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.969 | pass |
| wt333__fa_1 | transition | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.912 | 1 out |
| wt333__fa_1 | power | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.995 | pass |
| wt333__fa_1 | capacitance | 9 | - | 1.004 | pass |
| wt333__fa_1 | leakage | 9 | - | 1.000 | pass |
| wt333__fa_1 | timing_sense | 6 | - | - | pass |
| wt333__ha_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__ha_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.996 | pass |
| wt333__ha_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.992 | pass |
| wt333__ha_1 | capacitance | 6 | - | 0.992 | pass |
| wt333__ha_1 | leakage | 5 | - | 1.000 | pass |
| wt333__ha_1 | timing_sense | 4 | - | - | pass |
| wt333__inv_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__inv_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.990 | pass |
| wt333__inv_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__inv_1 | capacitance | 3 | - | 1.003 | pass |
| wt333__inv_1 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_1 | timing_sense | 1 | - | - | pass |
| wt333__inv_2 | delay | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.001 | pass |
| wt333__inv_2 | transition | 4 | 0.01, 0.116; 0.11, 0.0048 | 0.987 | pass |
| wt333__inv_2 | power | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.002 | pass |
| wt333__inv_2 | capacitance | 3 | - | 1.002 | pass |
| wt333__inv_2 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_2 | timing_sense | 1 | - | - | pass |
| wt333__inv_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.001 | pass |
| wt333__inv_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.987 | pass |
| wt333__inv_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.002 | pass |
| wt333__inv_4 | capacitance | 3 | - | 1.002 | pass |
| wt333__inv_4 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_4 | timing_sense | 1 | - | - | pass |
| wt333__inv_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.001 | pass |
| wt333__inv_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.987 | pass |
| wt333__inv_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.002 | pass |
| wt333__inv_8 | capacitance | 3 | - | 1.003 | pass |
| wt333__inv_8 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_8 | timing_sense | 1 | - | - | pass |
| wt333__mux2_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.938 | 1 out |
| wt333__mux2_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.997 | pass |
| wt333__mux2_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.965 | pass |
| wt333__mux2_1 | pin_power | 24 | 0.11; 1.2 | 0.945 | pass |
| wt333__mux2_1 | capacitance | 9 | - | 1.007 | pass |
| wt333__mux2_1 | leakage | 9 | - | 1.000 | pass |
| wt333__mux2_1 | timing_sense | 3 | - | - | pass |
| wt333__nand2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__nand2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.997 | pass |
| wt333__nand2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.016 | pass |
| wt333__nand2_1 | pin_power | 8 | 0.11; 1.2 | 1.027 | pass |
| wt333__nand2_1 | capacitance | 6 | - | 1.002 | pass |
| wt333__nand2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__nand2_1 | timing_sense | 2 | - | - | pass |
| wt333__nand2_2 | delay | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.001 | pass |
| wt333__nand2_2 | transition | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.997 | pass |
| wt333__nand2_2 | power | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.992 | pass |
| wt333__nand2_2 | pin_power | 8 | 0.11; 1.2 | 1.031 | pass |
| wt333__nand2_2 | capacitance | 6 | - | 1.004 | pass |
| wt333__nand2_2 | leakage | 5 | - | 1.000 | pass |
| wt333__nand2_2 | timing_sense | 2 | - | - | pass |
| wt333__nand3_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__nand3_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__nand3_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.981 | pass |
| wt333__nand3_1 | pin_power | 36 | 0.11; 1.2 | 1.110 | pass |
| wt333__nand3_1 | capacitance | 9 | - | 1.005 | pass |
| wt333__nand3_1 | leakage | 9 | - | 1.000 | pass |
| wt333__nand3_1 | timing_sense | 3 | - | - | pass |
| wt333__nor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__nor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__nor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.072 | pass |
| wt333__nor2_1 | pin_power | 8 | 0.11; 1.2 | 1.642 | 2 out |
| wt333__nor2_1 | capacitance | 6 | - | 1.005 | pass |
| wt333__nor2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__nor2_1 | timing_sense | 2 | - | - | pass |
| wt333__nor2_2 | delay | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.001 | pass |
| wt333__nor2_2 | transition | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.990 | pass |
| wt333__nor2_2 | power | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.047 | pass |
| wt333__nor2_2 | pin_power | 8 | 0.11; 1.2 | 1.722 | 2 out |
| wt333__nor2_2 | capacitance | 6 | - | 1.006 | pass |
| wt333__nor2_2 | leakage | 5 | - | 1.000 | pass |
| wt333__nor2_2 | timing_sense | 2 | - | - | pass |
| wt333__nor3_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__nor3_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.992 | pass |
| wt333__nor3_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.537 | pass |
| wt333__nor3_1 | pin_power | 36 | 0.11; 1.2 | 2.821 | 6 out |
| wt333__nor3_1 | capacitance | 9 | - | 1.005 | pass |
| wt333__nor3_1 | leakage | 9 | - | 1.000 | pass |
| wt333__nor3_1 | timing_sense | 3 | - | - | pass |
| wt333__oai21_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__oai21_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__oai21_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.598 | pass |
| wt333__oai21_1 | pin_power | 28 | 0.11; 1.2 | 1.695 | 2 out |
| wt333__oai21_1 | capacitance | 9 | - | 1.006 | pass |
| wt333__oai21_1 | leakage | 9 | - | 1.000 | pass |
| wt333__oai21_1 | timing_sense | 3 | - | - | pass |
| wt333__oai22_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.952 | pass |
| wt333__oai22_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__oai22_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.004 | pass |
| wt333__oai22_1 | pin_power | 80 | 0.11; 1.2 | 1.755 | 12 out |
| wt333__oai22_1 | capacitance | 12 | - | 1.005 | pass |
| wt333__oai22_1 | leakage | 17 | - | 1.000 | pass |
| wt333__oai22_1 | timing_sense | 4 | - | - | pass |
| wt333__or2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__or2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__or2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.985 | pass |
| wt333__or2_1 | pin_power | 8 | 0.11; 1.2 | 1.696 | 2 out |
| wt333__or2_1 | capacitance | 6 | - | 1.005 | pass |
| wt333__or2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__or2_1 | timing_sense | 2 | - | - | pass |
| wt333__tdc_tap | delay | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.935 | 1 out |
| wt333__tdc_tap | transition | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.938 | pass |
| wt333__tdc_tap | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.048 | pass |
| wt333__tdc_tap | pin_power | 32 | 0.11; 1.2 | 1.062 | pass |
| wt333__tdc_tap | capacitance | 9 | - | 1.004 | pass |
| wt333__tdc_tap | leakage | 13 | - | 0.997 | pass |
| wt333__tdc_tap | constraint | 12 | 0.01, 1.2; 0.11, 0.01 | 1.027 | pass |
| wt333__tdc_tap | mpw | 6 | 0.11; 1.2 | 0.764 | 4 out |
| wt333__tdc_tap | timing_sense | 3 | - | - | pass |
| wt333__tiehi | leakage | 2 | - | - | pass |
| wt333__tielo | leakage | 2 | - | - | pass |
| wt333__xnor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__xnor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__xnor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.000 | pass |
| wt333__xnor2_1 | capacitance | 6 | - | 1.004 | pass |
| wt333__xnor2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__xnor2_1 | timing_sense | 2 | - | - | pass |
| wt333__xor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__xor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__xor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.000 | pass |
| wt333__xor2_1 | capacitance | 6 | - | 1.004 | pass |
| wt333__xor2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__xor2_1 | timing_sense | 2 | - | - | pass |

Out of tolerance (rows of reports/unmet.md):

- wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 0.11: Liberty 0.0027192, found 0.0010824: more than 10% + 0.0002 apart
- wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 1.2: Liberty 0.0028906, found 0.0010839: more than 10% + 0.0002 apart
- wt333__aoi22_1 B1 internal_power fall_power when A1&A2&B2 at 0.11: Liberty 0.0034608, found 0.0011203: more than 10% + 0.0002 apart
- wt333__aoi22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0038575, found 0.0011221: more than 10% + 0.0002 apart
- wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 0.11: Liberty 0.0034253, found 0.0010696: more than 10% + 0.0002 apart
- wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 1.2: Liberty 0.0038221, found 0.0010711: more than 10% + 0.0002 apart
- wt333__aoi22_1 A1->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.17388, found 0.19208 (states 0.17349..0.19208): more than 5% + 0.002 apart
- wt333__aoi22_1 A2->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.17919, found 0.19743 (states 0.17877..0.19743): more than 5% + 0.002 apart
- wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 0.11: Liberty 0.21898, found 0.24437 (states 0.2307..0.24437): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1171, found 0.82445 (states 0.80297..0.82445): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.38902, found 0.47875 (states 0.44945..0.47875): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.2844, found 1.1643 (states 1.0178..1.1643): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1507, found 0.89086 (states 0.8518..0.89086): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.41086, found 0.53734 (states 0.50805..0.53734): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.2967, found 1.1682 (states 1.0412..1.1682): more than 5% + 0.005 apart
- wt333__dffr_1 RESET_B->RESET_B min_pulse_width fall_constraint at 1.2: Liberty 1.2665, found 1.0705 (states 1.008..1.0705): more than 5% + 0.005 apart
- wt333__dffr_1 RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.2639, found 0.28242 (states 0.26382..0.28242): more than 5% + 0.002 apart
- wt333__edff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1297, found 0.84008 (states 0.78539..0.84008): more than 5% + 0.005 apart
- wt333__edff_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.40355, found 0.49437 (states 0.47094..0.49437): more than 5% + 0.005 apart
- wt333__edff_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.2951, found 1.2073 (states 1.0373..1.2073): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE setup_rising rise_constraint at 0.01, 1.2: Liberty 0.90797, found 0.99023 (states 0.91211..0.99023): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE setup_rising rise_constraint at 0.11, 0.01: Liberty 0.57598, found 0.65625 (states 0.57813..0.65625): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.01, 1.2: Liberty -0.95555, found -0.70312 (states -0.95117..-0.70312): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.11, 0.01: Liberty -0.57329, found -0.2207 (states -0.57227..-0.2207): more than 5% + 0.005 apart
- wt333__einv_1 TE->Z three_state_enable cell_rise at 0.11, 0.0024: Liberty 0.22227, found 0.23647: more than 5% + 0.002 apart
- wt333__fa_1 CIN->SUM combinational rise_transition at 0.11, 0.0024: Liberty 0.097606, found 0.10708 (states 0.095041..0.10708): more than 6% + 0.003 apart
- wt333__mux2_1 A0->X combinational cell_rise at 0.11, 0.0024: Liberty 0.28775, found 0.30673 (states 0.28775..0.30673): more than 5% + 0.002 apart
- wt333__nor2_1 B internal_power fall_power when A at 0.11: Liberty 0.0017169, found 0.0010491: more than 10% + 0.0002 apart
- wt333__nor2_1 B internal_power fall_power when A at 1.2: Liberty 0.0017248, found 0.0010506: more than 10% + 0.0002 apart
- wt333__nor2_2 B internal_power fall_power when A at 0.11: Liberty 0.0033851, found 0.0020427: more than 10% + 0.0002 apart
- wt333__nor2_2 B internal_power fall_power when A at 1.2: Liberty 0.003523, found 0.0020456: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when !A&B at 0.11: Liberty 0.0017013, found 0.0010384: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when !A&B at 1.2: Liberty 0.0017091, found 0.0010399: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&!B at 0.11: Liberty 0.0027361, found 0.0010303: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&!B at 1.2: Liberty 0.0029106, found 0.0010319: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&B at 0.11: Liberty 0.0017008, found 0.0010384: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&B at 1.2: Liberty 0.0017088, found 0.0010399: more than 10% + 0.0002 apart
- wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 0.11: Liberty 0.0017389, found 0.0010653: more than 10% + 0.0002 apart
- wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 1.2: Liberty 0.0018081, found 0.0010668: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&!B1&B2 at 0.11: Liberty 0.0017388, found 0.0010651: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&!B1&B2 at 1.2: Liberty 0.0018081, found 0.0010666: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&!B2 at 0.11: Liberty 0.0017387, found 0.0010651: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&!B2 at 1.2: Liberty 0.0018081, found 0.0010665: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&B2 at 0.11: Liberty 0.0017388, found 0.001065: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&B2 at 1.2: Liberty 0.0018081, found 0.0010665: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when !A1&A2&B2 at 0.11: Liberty 0.0018005, found 0.0010664: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when !A1&A2&B2 at 1.2: Liberty 0.0018753, found 0.0010684: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&!A2&B2 at 0.11: Liberty 0.0018005, found 0.0010664: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&!A2&B2 at 1.2: Liberty 0.0018753, found 0.0010683: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 0.11: Liberty 0.0018007, found 0.0010664: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0018753, found 0.0010683: more than 10% + 0.0002 apart
- wt333__or2_1 B internal_power fall_power when A at 0.11: Liberty 0.0017171, found 0.0010511: more than 10% + 0.0002 apart
- wt333__or2_1 B internal_power fall_power when A at 1.2: Liberty 0.0017854, found 0.001053: more than 10% + 0.0002 apart
- wt333__tdc_tap CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 1.1507, found 0.89086 (states 0.8518..0.89086): more than 5% + 0.005 apart
- wt333__tdc_tap CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.41207, found 0.5393 (states 0.50805..0.5393): more than 5% + 0.005 apart
- wt333__tdc_tap CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.2977, found 1.1682 (states 1.0432..1.1682): more than 5% + 0.005 apart
- wt333__tdc_tap RESET_B->RESET_B min_pulse_width fall_constraint at 1.2: Liberty 1.2665, found 1.0705 (states 1.01..1.0705): more than 5% + 0.005 apart
- wt333__tdc_tap RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.26414, found 0.28239 (states 0.26405..0.28239): more than 5% + 0.002 apart

## wt333__tt_025C_1v80.lib

| entry type | entries | within tolerance | ratio range | worst ratio |
|---|---|---|---|---|
| delay | 304 | 299 | 0.914 .. 1.089 | 0.914 |
| transition | 302 | 302 | 0.907 .. 1.002 | 0.907 |
| power | 296 | 296 | 0.965 .. 20.660 | 20.660 |
| pin_power | 620 | 586 | 0.843 .. 3.346 | 3.346 |
| capacitance | 234 | 234 | 0.987 .. 1.021 | 1.021 |
| leakage | 250 | 250 | 0.984 .. 1.038 | 1.038 |
| constraint | 48 | 44 | 0.806 .. 2.535 | 2.535 |
| mpw | 20 | 2 | 0.810 .. 2.211 | 2.211 |
| timing_sense | 77 | 77 | - | - |

| cell | entry type | entries | points | worst ratio | verdict |
|---|---|---|---|---|---|
| wt333__and2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__and2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.976 | pass |
| wt333__and2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.989 | pass |
| wt333__and2_1 | pin_power | 8 | 0.11; 1.2 | 1.019 | pass |
| wt333__and2_1 | capacitance | 6 | - | 1.006 | pass |
| wt333__and2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__and2_1 | timing_sense | 2 | - | - | pass |
| wt333__aoi21_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__aoi21_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.993 | pass |
| wt333__aoi21_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.194 | pass |
| wt333__aoi21_1 | pin_power | 28 | 0.11; 1.2 | 2.593 | 2 out |
| wt333__aoi21_1 | capacitance | 9 | - | 1.006 | pass |
| wt333__aoi21_1 | leakage | 9 | - | 1.002 | pass |
| wt333__aoi21_1 | timing_sense | 3 | - | - | pass |
| wt333__aoi22_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.914 | 2 out |
| wt333__aoi22_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__aoi22_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 20.660 | pass |
| wt333__aoi22_1 | pin_power | 80 | 0.11; 1.2 | 3.346 | 4 out |
| wt333__aoi22_1 | capacitance | 12 | - | 1.007 | pass |
| wt333__aoi22_1 | leakage | 17 | - | 0.995 | pass |
| wt333__aoi22_1 | timing_sense | 4 | - | - | pass |
| wt333__buf_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__buf_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.969 | pass |
| wt333__buf_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.005 | pass |
| wt333__buf_1 | capacitance | 3 | - | 0.996 | pass |
| wt333__buf_1 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_1 | timing_sense | 1 | - | - | pass |
| wt333__buf_2 | delay | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.003 | pass |
| wt333__buf_2 | transition | 4 | 0.01, 0.116; 0.11, 0.0048 | 0.973 | pass |
| wt333__buf_2 | power | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.004 | pass |
| wt333__buf_2 | capacitance | 3 | - | 1.006 | pass |
| wt333__buf_2 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_2 | timing_sense | 1 | - | - | pass |
| wt333__buf_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.002 | pass |
| wt333__buf_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.988 | pass |
| wt333__buf_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.998 | pass |
| wt333__buf_4 | capacitance | 3 | - | 0.996 | pass |
| wt333__buf_4 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_4 | timing_sense | 1 | - | - | pass |
| wt333__buf_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.003 | pass |
| wt333__buf_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.975 | pass |
| wt333__buf_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.996 | pass |
| wt333__buf_8 | capacitance | 3 | - | 1.006 | pass |
| wt333__buf_8 | leakage | 3 | - | 1.000 | pass |
| wt333__buf_8 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__clkbuf_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.969 | pass |
| wt333__clkbuf_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.005 | pass |
| wt333__clkbuf_1 | capacitance | 3 | - | 0.996 | pass |
| wt333__clkbuf_1 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_1 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.002 | pass |
| wt333__clkbuf_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.988 | pass |
| wt333__clkbuf_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.998 | pass |
| wt333__clkbuf_4 | capacitance | 3 | - | 0.996 | pass |
| wt333__clkbuf_4 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_4 | timing_sense | 1 | - | - | pass |
| wt333__clkbuf_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.002 | pass |
| wt333__clkbuf_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.981 | pass |
| wt333__clkbuf_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.997 | pass |
| wt333__clkbuf_8 | capacitance | 3 | - | 1.005 | pass |
| wt333__clkbuf_8 | leakage | 3 | - | 1.000 | pass |
| wt333__clkbuf_8 | timing_sense | 1 | - | - | pass |
| wt333__dff_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.993 | pass |
| wt333__dff_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__dff_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.996 | pass |
| wt333__dff_1 | pin_power | 24 | 0.11; 1.2 | 1.022 | pass |
| wt333__dff_1 | capacitance | 6 | - | 0.990 | pass |
| wt333__dff_1 | leakage | 9 | - | 1.038 | pass |
| wt333__dff_1 | constraint | 8 | 0.01, 1.2; 0.11, 0.01 | 0.962 | pass |
| wt333__dff_1 | mpw | 4 | 0.11; 1.2 | 2.211 | 4 out |
| wt333__dff_1 | timing_sense | 1 | - | - | pass |
| wt333__dffr_1 | delay | 6 | 0.01, 0.058; 0.11, 0.0024 | 0.925 | 1 out |
| wt333__dffr_1 | transition | 6 | 0.01, 0.058; 0.11, 0.0024 | 0.923 | pass |
| wt333__dffr_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.996 | pass |
| wt333__dffr_1 | pin_power | 56 | 0.11; 1.2 | 0.976 | pass |
| wt333__dffr_1 | capacitance | 9 | - | 0.990 | pass |
| wt333__dffr_1 | leakage | 13 | - | 1.023 | pass |
| wt333__dffr_1 | constraint | 12 | 0.01, 1.2; 0.11, 0.01 | 0.942 | pass |
| wt333__dffr_1 | mpw | 6 | 0.11; 1.2 | 2.073 | 5 out |
| wt333__dffr_1 | timing_sense | 2 | - | - | pass |
| wt333__diode | capacitance | 3 | - | 0.987 | pass |
| wt333__dly_coarse | delay | 20 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__dly_coarse | transition | 20 | 0.01, 0.058; 0.11, 0.0024 | 0.990 | pass |
| wt333__dly_coarse | power | 20 | 0.01, 0.058; 0.11, 0.0024 | 0.989 | pass |
| wt333__dly_coarse | pin_power | 16 | 0.11; 1.2 | 1.029 | pass |
| wt333__dly_coarse | capacitance | 9 | - | 0.994 | pass |
| wt333__dly_coarse | leakage | 9 | - | 1.000 | pass |
| wt333__dly_coarse | timing_sense | 5 | - | - | pass |
| wt333__dly_trim1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__dly_trim1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.969 | pass |
| wt333__dly_trim1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__dly_trim1 | pin_power | 8 | 0.11; 1.2 | 1.032 | pass |
| wt333__dly_trim1 | capacitance | 6 | - | 0.988 | pass |
| wt333__dly_trim1 | leakage | 5 | - | 1.000 | pass |
| wt333__dly_trim1 | timing_sense | 1 | - | - | pass |
| wt333__dly_trim2 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__dly_trim2 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.979 | pass |
| wt333__dly_trim2 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.000 | pass |
| wt333__dly_trim2 | pin_power | 32 | 0.11; 1.2 | 1.066 | pass |
| wt333__dly_trim2 | capacitance | 9 | - | 0.987 | pass |
| wt333__dly_trim2 | leakage | 9 | - | 1.000 | pass |
| wt333__dly_trim2 | timing_sense | 1 | - | - | pass |
| wt333__edff_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__edff_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.995 | pass |
| wt333__edff_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.998 | pass |
| wt333__edff_1 | pin_power | 88 | 0.11; 1.2 | 1.075 | pass |
| wt333__edff_1 | capacitance | 9 | - | 0.991 | pass |
| wt333__edff_1 | leakage | 17 | - | 1.036 | pass |
| wt333__edff_1 | constraint | 16 | 0.01, 1.2; 0.11, 0.01 | 2.535 | 4 out |
| wt333__edff_1 | mpw | 4 | 0.11; 1.2 | 2.182 | 4 out |
| wt333__edff_1 | timing_sense | 1 | - | - | pass |
| wt333__einv_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.089 | 1 out |
| wt333__einv_1 | transition | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.946 | pass |
| wt333__einv_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.965 | pass |
| wt333__einv_1 | pin_power | 4 | 0.11; 1.2 | 1.187 | 1 out |
| wt333__einv_1 | capacitance | 9 | - | 1.020 | pass |
| wt333__einv_1 | leakage | 5 | - | 1.001 | pass |
| wt333__einv_1 | timing_sense | 3 | - | - | pass |
| wt333__fa_1 | delay | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.963 | pass |
| wt333__fa_1 | transition | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.907 | pass |
| wt333__fa_1 | power | 24 | 0.01, 0.058; 0.11, 0.0024 | 0.993 | pass |
| wt333__fa_1 | capacitance | 9 | - | 1.005 | pass |
| wt333__fa_1 | leakage | 9 | - | 1.000 | pass |
| wt333__fa_1 | timing_sense | 6 | - | - | pass |
| wt333__ha_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__ha_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.984 | pass |
| wt333__ha_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.991 | pass |
| wt333__ha_1 | capacitance | 6 | - | 0.990 | pass |
| wt333__ha_1 | leakage | 5 | - | 1.000 | pass |
| wt333__ha_1 | timing_sense | 4 | - | - | pass |
| wt333__inv_1 | delay | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__inv_1 | transition | 4 | 0.01, 0.058; 0.11, 0.0024 | 0.978 | pass |
| wt333__inv_1 | power | 4 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__inv_1 | capacitance | 3 | - | 1.012 | pass |
| wt333__inv_1 | leakage | 3 | - | 1.002 | pass |
| wt333__inv_1 | timing_sense | 1 | - | - | pass |
| wt333__inv_2 | delay | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.002 | pass |
| wt333__inv_2 | transition | 4 | 0.01, 0.116; 0.11, 0.0048 | 0.988 | pass |
| wt333__inv_2 | power | 4 | 0.01, 0.116; 0.11, 0.0048 | 1.003 | pass |
| wt333__inv_2 | capacitance | 3 | - | 1.019 | pass |
| wt333__inv_2 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_2 | timing_sense | 1 | - | - | pass |
| wt333__inv_4 | delay | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.002 | pass |
| wt333__inv_4 | transition | 4 | 0.01, 0.232; 0.11, 0.0096 | 0.987 | pass |
| wt333__inv_4 | power | 4 | 0.01, 0.232; 0.11, 0.0096 | 1.003 | pass |
| wt333__inv_4 | capacitance | 3 | - | 1.019 | pass |
| wt333__inv_4 | leakage | 3 | - | 0.999 | pass |
| wt333__inv_4 | timing_sense | 1 | - | - | pass |
| wt333__inv_8 | delay | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.001 | pass |
| wt333__inv_8 | transition | 4 | 0.01, 0.464; 0.11, 0.0192 | 0.987 | pass |
| wt333__inv_8 | power | 4 | 0.01, 0.464; 0.11, 0.0192 | 1.003 | pass |
| wt333__inv_8 | capacitance | 3 | - | 1.021 | pass |
| wt333__inv_8 | leakage | 3 | - | 1.000 | pass |
| wt333__inv_8 | timing_sense | 1 | - | - | pass |
| wt333__mux2_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.943 | pass |
| wt333__mux2_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.987 | pass |
| wt333__mux2_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.966 | pass |
| wt333__mux2_1 | pin_power | 24 | 0.11; 1.2 | 0.969 | pass |
| wt333__mux2_1 | capacitance | 9 | - | 1.006 | pass |
| wt333__mux2_1 | leakage | 9 | - | 1.000 | pass |
| wt333__mux2_1 | timing_sense | 3 | - | - | pass |
| wt333__nand2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__nand2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.993 | pass |
| wt333__nand2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.992 | pass |
| wt333__nand2_1 | pin_power | 8 | 0.11; 1.2 | 1.019 | pass |
| wt333__nand2_1 | capacitance | 6 | - | 1.005 | pass |
| wt333__nand2_1 | leakage | 5 | - | 0.989 | pass |
| wt333__nand2_1 | timing_sense | 2 | - | - | pass |
| wt333__nand2_2 | delay | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.002 | pass |
| wt333__nand2_2 | transition | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.991 | pass |
| wt333__nand2_2 | power | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.994 | pass |
| wt333__nand2_2 | pin_power | 8 | 0.11; 1.2 | 1.021 | pass |
| wt333__nand2_2 | capacitance | 6 | - | 1.005 | pass |
| wt333__nand2_2 | leakage | 5 | - | 0.991 | pass |
| wt333__nand2_2 | timing_sense | 2 | - | - | pass |
| wt333__nand3_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__nand3_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.998 | pass |
| wt333__nand3_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.985 | pass |
| wt333__nand3_1 | pin_power | 36 | 0.11; 1.2 | 1.143 | pass |
| wt333__nand3_1 | capacitance | 9 | - | 1.004 | pass |
| wt333__nand3_1 | leakage | 9 | - | 0.984 | pass |
| wt333__nand3_1 | timing_sense | 3 | - | - | pass |
| wt333__nor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__nor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.981 | pass |
| wt333__nor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.056 | pass |
| wt333__nor2_1 | pin_power | 8 | 0.11; 1.2 | 1.609 | 2 out |
| wt333__nor2_1 | capacitance | 6 | - | 1.009 | pass |
| wt333__nor2_1 | leakage | 5 | - | 0.999 | pass |
| wt333__nor2_1 | timing_sense | 2 | - | - | pass |
| wt333__nor2_2 | delay | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.004 | pass |
| wt333__nor2_2 | transition | 8 | 0.01, 0.116; 0.11, 0.0048 | 0.977 | pass |
| wt333__nor2_2 | power | 8 | 0.01, 0.116; 0.11, 0.0048 | 1.040 | pass |
| wt333__nor2_2 | pin_power | 8 | 0.11; 1.2 | 1.629 | 2 out |
| wt333__nor2_2 | capacitance | 6 | - | 1.013 | pass |
| wt333__nor2_2 | leakage | 5 | - | 0.999 | pass |
| wt333__nor2_2 | timing_sense | 2 | - | - | pass |
| wt333__nor3_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__nor3_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.991 | pass |
| wt333__nor3_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.308 | pass |
| wt333__nor3_1 | pin_power | 36 | 0.11; 1.2 | 2.742 | 7 out |
| wt333__nor3_1 | capacitance | 9 | - | 1.005 | pass |
| wt333__nor3_1 | leakage | 9 | - | 1.001 | pass |
| wt333__nor3_1 | timing_sense | 3 | - | - | pass |
| wt333__oai21_1 | delay | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__oai21_1 | transition | 12 | 0.01, 0.058; 0.11, 0.0024 | 0.992 | pass |
| wt333__oai21_1 | power | 12 | 0.01, 0.058; 0.11, 0.0024 | 1.188 | pass |
| wt333__oai21_1 | pin_power | 28 | 0.11; 1.2 | 1.605 | 2 out |
| wt333__oai21_1 | capacitance | 9 | - | 1.005 | pass |
| wt333__oai21_1 | leakage | 9 | - | 0.997 | pass |
| wt333__oai21_1 | timing_sense | 3 | - | - | pass |
| wt333__oai22_1 | delay | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.953 | pass |
| wt333__oai22_1 | transition | 16 | 0.01, 0.058; 0.11, 0.0024 | 0.996 | pass |
| wt333__oai22_1 | power | 16 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__oai22_1 | pin_power | 80 | 0.11; 1.2 | 1.656 | 12 out |
| wt333__oai22_1 | capacitance | 12 | - | 1.005 | pass |
| wt333__oai22_1 | leakage | 17 | - | 0.995 | pass |
| wt333__oai22_1 | timing_sense | 4 | - | - | pass |
| wt333__or2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.003 | pass |
| wt333__or2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.984 | pass |
| wt333__or2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.991 | pass |
| wt333__or2_1 | pin_power | 8 | 0.11; 1.2 | 1.605 | 2 out |
| wt333__or2_1 | capacitance | 6 | - | 1.005 | pass |
| wt333__or2_1 | leakage | 5 | - | 1.000 | pass |
| wt333__or2_1 | timing_sense | 2 | - | - | pass |
| wt333__tdc_tap | delay | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.926 | 1 out |
| wt333__tdc_tap | transition | 10 | 0.01, 0.058; 0.11, 0.0024 | 0.924 | pass |
| wt333__tdc_tap | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__tdc_tap | pin_power | 32 | 0.11; 1.2 | 0.976 | pass |
| wt333__tdc_tap | capacitance | 9 | - | 0.990 | pass |
| wt333__tdc_tap | leakage | 13 | - | 1.018 | pass |
| wt333__tdc_tap | constraint | 12 | 0.01, 1.2; 0.11, 0.01 | 1.053 | pass |
| wt333__tdc_tap | mpw | 6 | 0.11; 1.2 | 2.073 | 5 out |
| wt333__tdc_tap | timing_sense | 3 | - | - | pass |
| wt333__tiehi | leakage | 2 | - | - | pass |
| wt333__tielo | leakage | 2 | - | - | pass |
| wt333__xnor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.002 | pass |
| wt333__xnor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.996 | pass |
| wt333__xnor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.000 | pass |
| wt333__xnor2_1 | capacitance | 6 | - | 1.005 | pass |
| wt333__xnor2_1 | leakage | 5 | - | 1.001 | pass |
| wt333__xnor2_1 | timing_sense | 2 | - | - | pass |
| wt333__xor2_1 | delay | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.001 | pass |
| wt333__xor2_1 | transition | 8 | 0.01, 0.058; 0.11, 0.0024 | 0.994 | pass |
| wt333__xor2_1 | power | 8 | 0.01, 0.058; 0.11, 0.0024 | 1.000 | pass |
| wt333__xor2_1 | capacitance | 6 | - | 1.004 | pass |
| wt333__xor2_1 | leakage | 5 | - | 1.003 | pass |
| wt333__xor2_1 | timing_sense | 2 | - | - | pass |

Out of tolerance (rows of reports/unmet.md):

- wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 0.11: Liberty 0.0033001, found 0.0013508: more than 10% + 0.0002 apart
- wt333__aoi21_1 B1 internal_power fall_power when A1&A2 at 1.2: Liberty 0.0035085, found 0.0013528: more than 10% + 0.0002 apart
- wt333__aoi22_1 B1 internal_power fall_power when A1&A2&B2 at 0.11: Liberty 0.0042075, found 0.0013977: more than 10% + 0.0002 apart
- wt333__aoi22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0045147, found 0.0014: more than 10% + 0.0002 apart
- wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 0.11: Liberty 0.0041627, found 0.0013338: more than 10% + 0.0002 apart
- wt333__aoi22_1 B2 internal_power fall_power when A1&A2&B1 at 1.2: Liberty 0.00447, found 0.0013358: more than 10% + 0.0002 apart
- wt333__aoi22_1 A1->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.10867, found 0.11859 (states 0.1082..0.11859): more than 5% + 0.002 apart
- wt333__aoi22_1 A2->Y combinational cell_fall at 0.11, 0.0024: Liberty 0.10758, found 0.11774 (states 0.10714..0.11774): more than 5% + 0.002 apart
- wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 0.11: Liberty 0.1522, found 0.18187 (states 0.16625..0.18187): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.95924, found 0.43383 (states 0.40648..0.43383): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.25358, found 0.29906 (states 0.29125..0.29906): more than 5% + 0.005 apart
- wt333__dff_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.1803, found 0.9182 (states 0.78539..0.9182): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width rise_constraint at 0.11: Liberty 0.17021, found 0.18969 (states 0.18187..0.18969): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.97632, found 0.47094 (states 0.45336..0.47094): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.26476, found 0.32641 (states 0.32445..0.32641): more than 5% + 0.005 apart
- wt333__dffr_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.1857, found 0.93187 (states 0.80297..0.93187): more than 5% + 0.005 apart
- wt333__dffr_1 RESET_B->RESET_B min_pulse_width fall_constraint at 1.2: Liberty 1.1713, found 0.80883 (states 0.73852..0.80883): more than 5% + 0.005 apart
- wt333__dffr_1 RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.18347, found 0.19828 (states 0.18336..0.19828): more than 5% + 0.002 apart
- wt333__edff_1 CLK->CLK min_pulse_width rise_constraint at 0.11: Liberty 0.16185, found 0.18383 (states 0.16234..0.18383): more than 5% + 0.005 apart
- wt333__edff_1 CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.96386, found 0.44164 (states 0.39281..0.44164): more than 5% + 0.005 apart
- wt333__edff_1 CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.26086, found 0.31273 (states 0.30102..0.31273): more than 5% + 0.005 apart
- wt333__edff_1 CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.1851, found 0.95141 (states 0.79906..0.95141): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE setup_rising rise_constraint at 0.01, 1.2: Liberty 0.49205, found 0.56641 (states 0.49609..0.56641): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE setup_rising rise_constraint at 0.11, 0.01: Liberty 0.3291, found 0.4082 (states 0.33008..0.4082): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.01, 1.2: Liberty -0.67171, found -0.53711 (states -0.66992..-0.53711): more than 5% + 0.005 apart
- wt333__edff_1 CLK->DE hold_rising fall_constraint at 0.11, 0.01: Liberty -0.3812, found -0.15039 (states -0.375..-0.15039): more than 5% + 0.005 apart
- wt333__einv_1 A internal_power fall_power when !TE at 1.2: Liberty 0.0029593, found 0.0024923: more than 10% + 0.0002 apart
- wt333__einv_1 TE->Z three_state_enable cell_fall at 0.11, 0.0024: Liberty 0.080038, found 0.073499: more than 5% + 0.002 apart
- wt333__nor2_1 B internal_power fall_power when A at 0.11: Liberty 0.0020814, found 0.0013085: more than 10% + 0.0002 apart
- wt333__nor2_1 B internal_power fall_power when A at 1.2: Liberty 0.0021085, found 0.0013107: more than 10% + 0.0002 apart
- wt333__nor2_2 B internal_power fall_power when A at 0.11: Liberty 0.0041013, found 0.002547: more than 10% + 0.0002 apart
- wt333__nor2_2 B internal_power fall_power when A at 1.2: Liberty 0.0041558, found 0.0025511: more than 10% + 0.0002 apart
- wt333__nor3_1 B internal_power fall_power when A&!C at 1.2: Liberty 0.0018031, found 0.0014: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when !A&B at 0.11: Liberty 0.0020616, found 0.0012951: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when !A&B at 1.2: Liberty 0.0020884, found 0.0012971: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&!B at 0.11: Liberty 0.0033207, found 0.0012834: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&!B at 1.2: Liberty 0.0035263, found 0.0012861: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&B at 0.11: Liberty 0.0020615, found 0.001295: more than 10% + 0.0002 apart
- wt333__nor3_1 C internal_power fall_power when A&B at 1.2: Liberty 0.0020884, found 0.001297: more than 10% + 0.0002 apart
- wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 0.11: Liberty 0.0021094, found 0.0013293: more than 10% + 0.0002 apart
- wt333__oai21_1 A1 internal_power fall_power when A2&B1 at 1.2: Liberty 0.0021365, found 0.0013314: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&!B1&B2 at 0.11: Liberty 0.0021093, found 0.001329: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&!B1&B2 at 1.2: Liberty 0.0021364, found 0.0013311: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&!B2 at 0.11: Liberty 0.0021093, found 0.001329: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&!B2 at 1.2: Liberty 0.0021364, found 0.001331: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&B2 at 0.11: Liberty 0.0021094, found 0.001329: more than 10% + 0.0002 apart
- wt333__oai22_1 A1 internal_power fall_power when A2&B1&B2 at 1.2: Liberty 0.0021365, found 0.001331: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when !A1&A2&B2 at 0.11: Liberty 0.0021785, found 0.0013305: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when !A1&A2&B2 at 1.2: Liberty 0.0022076, found 0.0013332: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&!A2&B2 at 0.11: Liberty 0.0021785, found 0.0013305: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&!A2&B2 at 1.2: Liberty 0.0022076, found 0.0013331: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 0.11: Liberty 0.0021785, found 0.0013306: more than 10% + 0.0002 apart
- wt333__oai22_1 B1 internal_power fall_power when A1&A2&B2 at 1.2: Liberty 0.0022077, found 0.0013331: more than 10% + 0.0002 apart
- wt333__or2_1 B internal_power fall_power when A at 0.11: Liberty 0.0020815, found 0.0013113: more than 10% + 0.0002 apart
- wt333__or2_1 B internal_power fall_power when A at 1.2: Liberty 0.0021084, found 0.0013136: more than 10% + 0.0002 apart
- wt333__tdc_tap CLK->CLK min_pulse_width rise_constraint at 0.11: Liberty 0.17021, found 0.18969 (states 0.18187..0.18969): more than 5% + 0.005 apart
- wt333__tdc_tap CLK->CLK min_pulse_width rise_constraint at 1.2: Liberty 0.97632, found 0.47094 (states 0.45531..0.47094): more than 5% + 0.005 apart
- wt333__tdc_tap CLK->CLK min_pulse_width fall_constraint at 0.11: Liberty 0.26593, found 0.32836 (states 0.32445..0.32836): more than 5% + 0.005 apart
- wt333__tdc_tap CLK->CLK min_pulse_width fall_constraint at 1.2: Liberty 1.1867, found 0.92992 (states 0.80492..0.92992): more than 5% + 0.005 apart
- wt333__tdc_tap RESET_B->RESET_B min_pulse_width fall_constraint at 1.2: Liberty 1.1713, found 0.80883 (states 0.74047..0.80883): more than 5% + 0.005 apart
- wt333__tdc_tap RESET_B->Q clear cell_fall at 0.11, 0.0024: Liberty 0.18364, found 0.19826 (states 0.18353..0.19826): more than 5% + 0.002 apart

## Calibration: the verifier on kit cells (sky130_fd_sc_hd__tt_025C_1v80.lib, their SPICE netlists)

The same code on sky130_fd_sc_hd cells read in place, against the kit's own Liberty. The kit's
netlists carry no parasitics and its Liberty was characterised by another tool with its own
conventions, so this measures the verifier (and how far a second, unrelated bench lands);
it is reported, not gated.

| entry type | entries | within tolerance | ratio range | worst ratio |
|---|---|---|---|---|
| delay | 28 | 12 | 0.279 .. 1.600 | 0.279 |
| transition | 26 | 15 | 0.757 .. 1.232 | 0.757 |
| power | 28 | 16 | 0.390 .. 2.431 | 0.390 |
| pin_power | 20 | 4 | 0.497 .. 2.803 | 2.803 |
| capacitance | 22 | 0 | 1.085 .. 1.547 | 1.547 |
| leakage | 22 | 1 | 0.263 .. 3.834 | 3.834 |
| constraint | 8 | 0 | 1.133 .. 2.715 | 2.715 |
| mpw | 4 | 0 | 2.382 .. 11.624 | 11.624 |
| timing_sense | 7 | 7 | - | - |

| cell | entry type | entries | points | worst ratio | verdict |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | delay | 4 | 0.01, 0.162058; 0.122474, 0.00343455 | 1.600 | 3 out |
| sky130_fd_sc_hd__dfxtp_1 | transition | 4 | 0.01, 0.162058; 0.122474, 0.00343455 | 1.232 | 2 out |
| sky130_fd_sc_hd__dfxtp_1 | power | 4 | 0.01, 0.162058; 0.122475, 0.00343455 | 0.968 | pass |
| sky130_fd_sc_hd__dfxtp_1 | pin_power | 8 | 0.122474; 1.5 | 2.803 | 4 out |
| sky130_fd_sc_hd__dfxtp_1 | capacitance | 6 | - | 1.547 | 6 out |
| sky130_fd_sc_hd__dfxtp_1 | leakage | 9 | - | 0.435 | 9 out |
| sky130_fd_sc_hd__dfxtp_1 | constraint | 8 | 0.01, 1.5; 0.5, 0.01 | 2.715 | 8 out |
| sky130_fd_sc_hd__dfxtp_1 | mpw | 4 | 0.5; 1.5 | 11.624 | 4 out |
| sky130_fd_sc_hd__dfxtp_1 | timing_sense | 1 | - | - | pass |
| sky130_fd_sc_hd__einvp_1 | delay | 12 | 0.01, 0.0788399; 0.122474, 0.00460466 | 0.279 | 7 out |
| sky130_fd_sc_hd__einvp_1 | transition | 10 | 0.01, 0.0788399; 0.122474, 0.00460466 | 0.757 | 6 out |
| sky130_fd_sc_hd__einvp_1 | power | 12 | 0.01, 0.0769143; 0.122475, 0.00267906 | 2.431 | 7 out |
| sky130_fd_sc_hd__einvp_1 | pin_power | 4 | 0.122474; 1.5 | 1.894 | 4 out |
| sky130_fd_sc_hd__einvp_1 | capacitance | 7 | - | 1.334 | 7 out |
| sky130_fd_sc_hd__einvp_1 | leakage | 5 | - | 0.263 | 5 out |
| sky130_fd_sc_hd__einvp_1 | timing_sense | 3 | - | - | pass |
| sky130_fd_sc_hd__inv_1 | delay | 4 | 0.01, 0.181284; 0.122474, 0.00356533 | 0.769 | 3 out |
| sky130_fd_sc_hd__inv_1 | transition | 4 | 0.01, 0.181284; 0.122474, 0.00356533 | 0.770 | 1 out |
| sky130_fd_sc_hd__inv_1 | power | 4 | 0.01, 0.181284; 0.122475, 0.00356533 | 1.191 | 1 out |
| sky130_fd_sc_hd__inv_1 | capacitance | 3 | - | 1.169 | 3 out |
| sky130_fd_sc_hd__inv_1 | leakage | 3 | - | 3.834 | 3 out |
| sky130_fd_sc_hd__inv_1 | timing_sense | 1 | - | - | pass |
| sky130_fd_sc_hd__nand2_1 | delay | 8 | 0.01, 0.166636; 0.122474, 0.00346659 | 0.838 | 3 out |
| sky130_fd_sc_hd__nand2_1 | transition | 8 | 0.01, 0.166636; 0.122474, 0.00346659 | 0.833 | 2 out |
| sky130_fd_sc_hd__nand2_1 | power | 8 | 0.01, 0.166636; 0.122475, 0.00346659 | 0.390 | 4 out |
| sky130_fd_sc_hd__nand2_1 | pin_power | 8 | 0.122474; 1.5 | 1.282 | 8 out |
| sky130_fd_sc_hd__nand2_1 | capacitance | 6 | - | 1.209 | 6 out |
| sky130_fd_sc_hd__nand2_1 | leakage | 5 | - | 0.485 | 4 out |
| sky130_fd_sc_hd__nand2_1 | timing_sense | 2 | - | - | pass |

55 of 165 kit entries within the tolerances above.
