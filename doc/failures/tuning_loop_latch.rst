Tuning loop latched with V_cn low
=================================

One sample of the slow mismatch split (OTA mismatch, seed 5, `make mismatch_split CORNER=ss VDD=4.5 TEMP=105 PASSIVE=low`, schematic) found a second operating point at k = 2.
V_cn sat at 1.44 V and V_cp at 3.73 V, so the replica and the arrays were off and the cutoff could not be measured.
With the replica off, its midpoint no longer follows the tuning node.
The servo saw the midpoint below vcm, turned the sink off, and the tuning node rose to 3.9 V.
R_ref then carried the tuning node's level to ref_top (4.07 V), above the replica's top (3.91 V), so the OTA held V_cn down, and its output rested on its own tail node.
The op-amps, left without feedback, forward-biased the array wells and pulled vcm up to 2.59 V, which deepened the state.

A PMOS with its gate at vcm and its n-well at its source now clamps the tuning node near vcm + |V_tp|.
In normal operation the tuning node sits about 0.11 V below vcm and the clamp is off.
With the node held down, ref_top stays below a replica top that the I_t leg pulls towards vdd, so the OTA drives V_cn up, as the start-up argument assumes.
The same deck with the clamp settles at V_cn = 4.26 V at k = 2.
