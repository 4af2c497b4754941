Op-amps latched through the well junctions at slow
==================================================

The startup post script now fails a run whose op-amp outputs end away from vcm.
At slow, from the trapped state with both op-amps' nodes and the replica midpoint at vdd and all four units enabled (k4_high), both op-amps stayed at 4.49 V for the whole run, and vcm sat at 3.30 V instead of 2.25 V.
The array terminals at vdd forward-bias the junctions of the array PMOS to their n-wells, which now sit only 0.375 V above vcm at 4.5 V (14/24 of vdd), and the well current lifts vwell_p and, through the divider, vcm.
With vcm at 3.3 V the common-mode feedback holds the outputs high and the PMOS input pairs stay cut off, so the start-up path of lofilter_opamp does not pull them out.
The same trapped state with one unit enabled, and the other three trapped states, recover within 2 µs (`signoff sim signoff/lofilter.toml startup --corner slow`).

This is open.
A fix would keep vcm and the well taps from being pulled by the array junctions, for example by driving the wells from buffers or by clamping the op-amp outputs below the junctions' turn-on while the op-amps start.
