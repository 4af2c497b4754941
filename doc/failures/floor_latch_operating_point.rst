Floor hysteresis and the operating point
========================================

With rshunt=1e12 in the configuration's options, `make ac` at tt still fell back on a transient operating point.
Dynamic gmin stepping, true gmin stepping and source stepping all failed at the first setting, and the transient fallback stopped with the tuning loop unsettled, at V_cn = 3.965 V and rep_top 78 mV over ref_top, so the replica against a unit read 4.4% instead of 1.6%.
The cutoff post rejected that run, as it is meant to.

An operating point of the same deck with the floor's hysteresis removed (hold tied low in the threshold reference) converged by dynamic gmin stepping, to V_cn = 4.120 V with rep_top 0.6 mV over ref_top.
With the ceiling's hysteresis removed instead, it still fell back on the transient run, and with lofilter_flags replaced by resistors it converged.
The final V_cn is outside the floor's hysteresis band (release at 4.061 V at tt), but the stepping path passes V_cn through the band with the floor set, and the latch must then jump to its released branch.

The floor's hold is now the AND of the floor and settled, so the hysteresis holds only while rep_top is within the window, which is the only time that the floor counts.
The stepping path reaches the band before the loop has settled, and `make ac` at tt then converged by dynamic gmin stepping at all four settings, with V_cn = 4.120 V.
The trip and release points of the flags bench, which now sweeps V_cn with rep_top at ref_top, moved by at most 0.4 mV.
Before the loop settles the floor has no hysteresis and can chatter at its trip point.

The fix is partial.
`make ac` at slow also converged at all four settings (V_cn = 4.103 V), but at fast in the wide range the first setting converged and the second and third fell back on transient runs that stopped with the loop off (V_cn = 2.81 V and 2.62 V).
The same deck at fast with the floor's hold taken straight from the floor converged at every setting, but at slow its fourth setting converged by gmin stepping to a false operating point (V_cp = 2.41 V) that the post does not reject.
Holds gated by either window comparator alone failed at fast in the same way.
The wide range is the one that the floor rejects at fast, and the narrow range there was not run to the end.
The operating point of the static benches with the flags in is still open.
