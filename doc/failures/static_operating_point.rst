The static benches' operating point at fast with mismatch
=========================================================

The ac, THD, noise and margin benches linearise the filter at a DC operating point solved with en high, so no preset chooses which equilibrium the loop is in.
At fast with mismatch, 8 of the 20 fixed-seed samples of the sign-off run gave no operating point that is the settled loop, and at three crossings (ss, 4.5 V, −40 °C, low poly; sf and fs at 5.5 V, −40 °C, high poly) some settings did the same.
Either gmin and source stepping fail and the 10 µs transient that ngspice falls back on ends with V_cn low, or Newton converges on a second equilibrium.

The runs below used a deck assembled as benches/run.py assembles the ac bench, at ff, 5.5 V, −40 °C, high poly, with the kit's ff_mm section and `.option seed=1`, which is not the same draw as sample 1 of the sign-off run, in the narrowest range at k = 1 (schematic).

* The plain operating point fails gmin and source stepping, and the fallback transient ends at V_cn = 0.063 V.
* A transient operating point of 150 µs (`optran 0 0 0 100n 150u 0`) ends at V_cn = 4.5536 V, the replica midpoint 2.2 mV from vcm and the settled flag high.
* Newton from a nodeset of all 528 nodes at that state converges at once, with no gmin stepping, to V_cn = 4.5536 V, so the settled loop is a DC solution of this sample.
* Nodesets of the 71 top-level nodes, or of those and the 100 nodes of lofilter_tune and lofilter_vcp, at the same state, land on the second equilibrium.
* A second `op` in the same run after the 150 µs transient operating point converges directly on that second equilibrium: V_cn = 0.063 V, vctl = 1.21 V, the replica's top at 4.49 V with its bottom at 2.30 V and midpoint at 1.22 V, ref_top at 2.57 V, the tuning OTA's output below its tail node, and vwell_p 0.33 V above its divider value, which the replica PMOS junctions lift.

Design attempts on the same deck:

1. vcm from a divider of its own (kept, for the op-amp latch at slow): the plain operating point still fails and falls back.
2. A PMOS clamp from the replica's top to vss with its gate at vcm, like the clamp on the tuning node (not kept): the operating point still falls back, with V_cn at 0.066 V at k = 1 to 4.
3. Earlier, on the three-finger cells: itl1 = 1000 with 50 gmin steps, nodesets of V_cn, V_cp and the replica and reference nodes at the window's values, the same with the comparator outputs set, and nodesets of the gate switches' series nodes (design failure note "Operating point with the third finger").

This is open, and tracking_mismatch at fast stays on the pending list.
The second equilibrium is a true DC solution of the enabled circuit, which the circuit itself leaves through its preset at every enable and its watchdog.
A bench that finds the settled loop every time would start from the circuit's own start-up: a short transient from en low, whose end state sets a nodeset on every node (through parameters and alterparam, then a reset) before each Newton operating point.
That is not built: it adds a start-up transient to each of the 63 ac runs of the sign-off, and nodesets on fewer nodes did not hold the basin.
