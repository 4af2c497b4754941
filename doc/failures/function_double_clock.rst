Double clock edges in the function bench
========================================

The first function bench fed the logic through an adc_bridge with thresholds at 30% and 70% of vdd_dig.
On each 5 ns clock edge the bridge passed through an unknown state, and Icarus counted both 0 to x and x to 1 as rising edges, so lofilter_ctrl saw up to two clocks a period and raised ready at 58.5 µs instead of 86.5 µs.
The bridge now has a single threshold at half of vdd_dig, and the clock, reset and enable each give one edge.
The post script of the bench prints ready_rise_us, the time at which ready rises.
