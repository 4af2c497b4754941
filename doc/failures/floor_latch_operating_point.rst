Floor hysteresis and the operating point
========================================

With rshunt=1e12 in the configuration's options, `make ac` at tt still falls back on a transient operating point.
Dynamic gmin stepping, true gmin stepping and source stepping all fail at the first setting, and the transient fallback stops with the tuning loop unsettled, at V_cn = 3.965 V and rep_top 78 mV over ref_top, so the replica against a unit reads 4.4% instead of 1.6%.
The cutoff post rejects that run, as it is meant to.

An operating point of the same deck with the floor's hysteresis removed (hold tied low in the threshold reference) converged by dynamic gmin stepping, to V_cn = 4.120 V with rep_top 0.6 mV over ref_top.
With the ceiling's hysteresis removed instead, it still fell back on the transient run, and with lofilter_flags replaced by resistors it converged.
The floor's latch is therefore what stops the stepping.
The final state is outside the floor's hysteresis band (release at V_cn = 4.061 V at tt), so the latch has one state there, but the stepping path passes V_cn through the band with the floor set and must jump to the released branch.

This is open.
The floor keeps its hysteresis, because without it the range logic would see the floor chatter at its trip point, and rshunt stays in the configuration.
