Flag hysteresis and the operating point
=======================================

With both the floor and the ceiling comparators latching through their references, gmin and source stepping failed in the static benches and ngspice fell back on a transient operating point.
At fast in the narrowest range the ac bench ended at V_cn = 0.07 V at k = 4, and at slow a converged operating point sat at V_cn = 4.49 V with the replica at 1.27 V, both false states.
Holding the floor's hysteresis only while settled fixed tt and slow but not fast.
The same decks converged at every setting with the flags block replaced by resistors, and with both hysteresis feedbacks held at the trip side.

The ceiling's hysteresis also did harm in the circuit itself: V_cn starts at vdd after every enable, so the raw ceiling starts set, and a range that settles between the trip and the release points kept it set once the mask lifted.

Both references are now held at their trip side in lofilter_flags (the cells' hysteresis switches stay in one state).
The logic stands in for the hysteresis: a flag counts only after four clocks alone, the floor only once settled, and a range that has shown the ceiling is not entered again in the same enable.
With this the ac bench converges at every setting at tt, slow and fast (`make ac` with the range the logic reaches).
