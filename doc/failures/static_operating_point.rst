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

Attempts on the same deck before the fix:

1. vcm from a divider of its own (kept, for the op-amp latch at slow): the plain operating point still fails and falls back.
2. A PMOS clamp from the replica's top to vss with its gate at vcm, like the clamp on the tuning node (not kept): the operating point still falls back, with V_cn at 0.066 V at k = 1 to 4.
3. Earlier, on the three-finger cells: itl1 = 1000 with 50 gmin steps, nodesets of V_cn, V_cp and the replica and reference nodes at the window's values, the same with the comparator outputs set, and nodesets of the gate switches' series nodes (design failure note "Operating point with the third finger").

Fix: the static benches now start their operating points from the circuit's own start-up.
Before the operating point of each range it tries, and of each setting that switches columns on, a bench runs a transient of 60 µs with uic and the parameter start_up set, in which en is low for the first 10 µs so that V_cn and vctl are preset as at every enable, and gives every node a nodeset at the transient's last point.
ngspice sets nodesets only when it reads a circuit, so each of the 523 to 529 nodesets is a parameter (build/seed/BENCH_nodesets.spice), which the control section sets with alterparam from the transient before a reset.
The range choice and the new start are written once, in benches/start_range.spice and benches/start_again.spice, and benches/seed_nodes.py lists each bench's nodes from its assembled deck and fills them in as part of make netlist.
Each setting that switches columns on needs its own transient, because a column switched on moves its gate lines by volts: with nodesets from the previous setting's operating point, k = 2 to 4 at ss, 4.5 V, −40 °C, low poly failed gmin stepping again.
The ranges are chosen from the ceiling flag at the end of each start-up transient, as the logic chooses them, and only the chosen range is solved at DC: at slow the narrowest range rails V_cn at the ceiling, and its operating point failed gmin stepping in 6 of 20 samples when it was solved too.
In opamp_pm the outer loop's break (1 GH and 1 F) is 1 nH and 1 fF during the transient, so that R_fb's far ends follow the outputs; the DC operating point is the same.
The Newton operating point is then solved as before, and the posts still refuse a run in which ngspice fell back on a transient.

The thd, noise and margin benches first kept their plain operating point, but the separate vcm divider (design failure note "Op-amps latched through the well junctions at slow") made it fall back on a transient in all of them at tt in a sign-off run on a clean clone, although it had converged before; the same decks with the shared divider converged. They now take the same start as the ac bench.

With the start-up nodesets, `signoff sim signoff/lofilter.toml ac --corner tt`, `slow` and `fast` (schematic) measured every one of the 20 samples at each corner: tracking_mismatch −0.64 to +0.82%, −0.68 to +0.86% and −1.03 to +0.88%.
The three crossings read −0.14 to +0.34% (ss, 4.5 V, −40 °C, low poly, narrow range), −0.18 to +0.12% (sf, 5.5 V) and −0.16 to +0.14% (fs, 5.5 V).
`python3 benches/run.py` thd, noise, opamp_pm and tune_pm at tt, slow and fast converged and read the figures of the last sign-off run (THD −68.28, −63.59 and −57.60 dB).
