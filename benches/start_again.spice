* template of a new start-up inside a static bench's control section, for a setting that switches
* columns on and so moves their gate lines by volts; expanded per bench by benches/seed_nodes.py into
* build/seed/BENCH_again.spice
alterparam start_up = 1
reset
tran 200n 60u 0 200n uic
.include SEED
destroy all
alterparam start_up = 0
reset
