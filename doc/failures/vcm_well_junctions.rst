vcm pulled by the array wells at start-up
=========================================

The array wells take their bias from taps of the vcm divider.
When the op-amp nodes start at a rail, the array terminals at vss forward-bias the NMOS source and drain junctions into the p-well, and terminals at vdd forward-bias the PMOS junctions into the n-well.
Those currents pull the well taps, and through the divider they pull vcm.
In the startup bench vcm falls to about 1.7 V or rises to about 3.2 V in such runs and recovers within about 10 µs after enable, inside the start-up limit.
This is still open; buffered well biases would remove it.
