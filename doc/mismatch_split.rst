Tracking spread by block
========================

The tracking error's spread across mismatch is split by block with `make mismatch_split`.
It runs the ac bench once without mismatch and then once for each seed with the kit's mismatch switched on in one block only.
Each of the four blocks below is its own subcircuit, and its .subckt line is given a mismatch_factor parameter of 1 or 0 in the run's deck.
A subcircuit parameter shadows the kit's global mismatch_factor for every device below it, and every AGAUSS draw is still made, so a seed draws the same values in a block whichever block is switched on.
The deck with every factor at 0 reproduces the plain ac bench exactly, which shows that no other subcircuit carries mismatch in these runs.
The op-amps, bias, vcm divider, gate switches and level shifters are left without mismatch.

The table gives the standard deviation of the tracking error about the run without mismatch, over seeds 1 to 10, from the schematic.
Ten samples leave each figure uncertain by about a quarter of its value.

.. list-table::
   :header-rows: 1

   * - Block
     - Subcircuit
     - slow, k = 1
     - slow, k = 4
     - fast, k = 1
     - fast, k = 4
   * - arrays and replica
     - lofilter_rcore
     - 0.24%
     - 0.10%
     - 0.66%
     - 0.27%
   * - I_t mirror, servo and enable
     - lofilter_tune
     - 0.09%
     - 0.10%
     - 0.10%
     - 0.10%
   * - tuning OTA
     - lofilter_tune_ota
     - 0.16%
     - 0.16%
     - 0.11%
     - 0.11%
   * - V_cn driver and V_cp stage
     - lofilter_vcp
     - 0.002%
     - 0.002%
     - 0.016%
     - 0.016%
   * - sum in quadrature
     -
     - 0.31%
     - 0.21%
     - 0.68%
     - 0.30%

The runs were `make mismatch_split CORNER=ss VDD=4.5 TEMP=105 PASSIVE=low VDD_DIG=1.62` and `make mismatch_split CORNER=ff VDD=5.5 TEMP=-40 PASSIVE=high VDD_DIG=1.98`.
At slow the OTA's share is 0.36 mV of input offset at 1σ over the 0.22 V span of I_t·R_ref.
The arrays dominate at fast, where the units have the least overdrive, and the mirror stays near 0.1% at both corners.
The V_cn driver and the V_cp stage act inside the loop or on both the replica and the arrays alike, so their share is negligible.

These figures were taken before the flags block, the node shunts of the sign-off configuration and finger c were added. make mismatch_split now applies the configuration's [spice] options like the other make targets; it was not run again since.
