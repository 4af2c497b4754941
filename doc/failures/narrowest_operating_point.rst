Operating point in the narrowest range
======================================

With finger C alone, the operating point of the whole filter does not converge at four cold corners.
Dynamic and true gmin stepping and source stepping all fail, and ngspice falls back on a transient run, at fast (ff, 5.5 V, −40 °C, high poly), at sf and fs at 4.5 V with −40 °C and high poly, and at sf at 5.5 V with −40 °C and high poly.
At tt, at ff at 4.5 V with −40 °C and high poly, and at fs at 5.5 V with −40 °C and high poly it converges.
The same deck at sf, 4.5 V, −40 °C and high poly converges in the narrow range, so the failure comes with the narrowest range.

An operating point alone was run at sf, 4.5 V, −40 °C and at fast with each of the following, and none of them converged:

* itl1 = 1000 with 50 gmin steps;
* a nodeset of V_cn, V_cp and the replica and reference nodes at the values that `make window` gives;
* the same nodeset with the floor, ceiling and settled comparator outputs set to their expected states.

At sf, 4.5 V the fallback ends settled (V_cn 4.05 V) with V_cp 24 mV above the PMOS floor comparator's reference input, which points at that comparator's high-gain region.
At fast the fallback ends with the tuning loop not yet settled (V_cn 2.94 V, rep_mid 0.39 V above vcm), so the cause there is not yet known.
The thd runs that start from the fallback reach a steady 1.00 Vpp output by their second period.
The thd, ac and noise posts refuse a run whose operating point fell back on a transient run, so these corners are open in the narrowest range until the operating point converges.
The start-up bench at fast in the narrowest range (`make startup CORNER=ff VDD=5.5 TEMP=-40 PASSIVE=high NARROWEST=1`) settles to 1% in 15.8 to 18.8 µs from enable with 1.15 V of summed overdrive on finger C, so the loop itself starts and the failure is one of the operating point alone.
