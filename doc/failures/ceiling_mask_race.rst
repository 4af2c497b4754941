Ceiling mask racing the enable
==============================

The ceiling flag is masked while rep_top is under the settled window, so that the slew of V_cn down from its preset at vdd does not read as a range too narrow.
The first mask took the window comparator behind the settled flag (rep_top under the window), whose output is held low while en is low.
In the mask run of the flags bench at tt, the raw ceiling comparator decided first after the enable, and the flag rose for about 0.5 µs at 0.5 µs after en, with V_cn at its preset and rep_top 100 mV under ref_top.
The mask now comes from a comparator of its own with its inputs swapped, which asserts that rep_top is not under the window.
Because that output is also held low while en is low, the ceiling stays masked from the enable until the comparator has decided, and the flag peaked at 9 µV at every corner of the bench.

The settled flag is the NOR of the two window comparators and has the same race, so it can pulse high just after an enable.
The bench does not measure that pulse, and it is still open.
