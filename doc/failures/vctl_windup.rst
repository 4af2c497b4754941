Tuning OTA wound up while V_cn was pinned at a range step
==========================================================

At slow the start-up search passes through two ranges that cannot reach R_ref before it reaches the wide range, and the startup bench took 36.4 to 42.9 µs against the 40 µs that the start-up budget allows.
A copy of the startup deck with vctl, V_cn, rep_top and the flags saved (slow, k = 1, replica midpoint started at vdd) showed where the time went.
The logic stepped from the narrowest to the narrow range at 10 µs and to the wide range at 17.5 µs, but the unit conductance then stayed 41% high, with V_cn at 4.49 V, until 31.5 µs.
While V_cn was pinned at the top of its driver, the tuning OTA kept charging vctl, its output and the loop's 59 pF compensation node, from the preset of 2.94 V to 3.016 V.
The V_cn driver leaves saturation only below about 2.91 V, so after the step the OTA had to slew vctl back by 0.1 V at about 7 mV/µs before V_cn moved at all.

Fix: lofilter_vcp holds vctl at the edge of the driver's saturation while V_cn is pinned.
A 1/4 µm PMOS copies the gate voltage of the driver's output device against a 1 µA sink, and its drain switches a 2 µA sink onto vctl once that gate falls into triode drive.
In range the copy carries well under 1 µA and the clamp's gate sits at 15 mV, so it is off.
The 2 µA limit is twice what the OTA sources, so vctl returns gently and V_cn never dives.
A first version without the current limit pulled vctl down by 0.9 V within 1.5 µs of the enable, and the loop fell into the equilibrium with the replica off and V_cn at 0.1 V.
With the clamp, vctl stays at 2.932 V while V_cn is pinned, V_cn at 4.474 V still trips the ceiling, and the startup bench at slow settles in 30.9 to 32.0 µs with the same final conductance (`signoff sim signoff/lofilter.toml startup --corner slow`, schematic).
At cold the narrowest range fits, the clamp does not act, and start-up is 12.1 to 13.8 µs as before.
