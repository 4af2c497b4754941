Op-amps latched through the well junctions at slow
==================================================

The startup post script fails a run whose op-amp outputs end away from vcm.
At slow, from the trapped state with both op-amps' nodes and the replica midpoint at vdd and all four units enabled (k4_high), both op-amps stayed at 4.49 V for the whole run, and vcm sat at 3.30 V instead of 2.25 V.
The array terminals at vdd forward-bias the junctions of the array PMOS to their n-wells, which sit only 0.375 V above vcm at 4.5 V (14/24 of vdd), and the well current lifted vwell_p to 3.85 V and, through the shared divider, vcm.
With vcm at 3.3 V the PMOS input pairs and the start-up devices of lofilter_opamp, whose gates sit at vcm, had their common source within a few tens of mV of vdd, so the tail carried almost no current and the start-up path could not pull the first stage.
The same trapped state with one unit enabled, and the other three trapped states, recovered within 2 µs.
The sf crossing at 4.5 V and −40 °C with high poly showed the same latch (A1's output common mode 1.44 V from vcm).

Fix: lofilter_vcm now makes vcm from a divider of its own (four 124.2 µm segments of res_high_po_0p35, 10 µA at 5 V), and the 24-segment divider makes only the two well biases.
Well current can still lift the wells, but no longer vcm, so the start-up devices keep their tail current.
The k4_high case alone at slow then recovers both op-amps 0.7 µs after the analog enable, and the unit conductance settles to 1% in 39.6 µs (schematic, the startup deck cut to that case).
`python3 benches/run.py startup --process sf --vdd 4.5 --temp -40 --passive high --vdd-dig 1.62` settles in 11.1 to 12.9 µs in all four cases with both op-amps within 8.3 mV of vcm.
The cost is 10 µA more from vdd, enabled and disabled.
