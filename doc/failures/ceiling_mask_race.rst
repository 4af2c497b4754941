Window comparators racing the enable
====================================

The ceiling flag is masked while rep_top is under the settled window, so that the slew of V_cn down from its preset at vdd does not read as a range too narrow.
The first mask took the window comparator whose output asserts that rep_top is under the window, and that output is held low while en is low.
In the mask run of the flags bench at tt, the raw ceiling comparator decided first after the enable, and the ceiling flag rose for about 0.5 µs from 0.5 µs after en, with V_cn at its preset and rep_top 100 mV under ref_top.
The settled flag, the NOR of the two window comparators, had the same race and rose to 1.8 V at 0.14 µs after en in the same run.
Both window comparators now take their inputs the other way round and assert that rep_top is on the inner side of their edge.
Their outputs are held low while en is low, so after an enable the ceiling stays masked and settled stays low until both have decided.
The mask run then kept both flags under 10 µV at every corner of the bench.

The mask covers the slew of V_cn, but not a late V_cp.
In the start-up deck at slow in the wide range, from the trapped state with the op-amp nodes at vss, vcm was still 50 mV low when rep_top entered the window, and V_cp stayed within 0.3 V of vss for 1.2 µs more, so the ceiling flag was high from 5.4 to 6.5 µs after the enable.
This is still open, and the control logic's persistence on the ceiling must be longer than 1.2 µs.
