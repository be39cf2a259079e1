# What every ORFS run of witrack fixes, so that a run repeats on any machine: included by every
# design config (blocks/*/config*.mk); witrack/repeatable.py and tests/test_repeatable.py check that each
# config, as ORFS reads it, sets these to whole numbers.
# - OR_SEED: the flow's one seed (detailed routing's); without it the router's choice is its own.
# - NUM_CORES: the flow's thread count. ORFS takes `nproc` when it is unset, so the same block
#   would run with 2 threads on one machine and 8 on another; 2 is the CI machine's size.
# - DETAILED_ROUTE_END_ITERATION: a route that does not converge stops at this count (ORFS's
#   default, stated here because it is the stage's only limit); no stage has a time limit. The
#   other stages are bounded by their tools' own counts (global placement's iterations, global
#   routing's congestion iterations, repair's passes).
export OR_SEED   = 1
export NUM_CORES = 2
export DETAILED_ROUTE_END_ITERATION = 64
