Control logic lost after a reset between runs
=============================================

The startup bench runs four start-ups in one deck, and each run resets the circuit.
With lofilter_ctrl in Icarus through d_cosim, the second run reported mismatched co-simulator input and output counts and the logic's outputs stayed at zero, and two Icarus instances in one deck crashed ngspice.
The logic is now built for d_cosim with Verilator (ngspice's vlnggen script, `make ctrl`), which in a test of a two-bit counter over three runs of one deck, with alterparam and reset between them, counted from its reset in each run.
