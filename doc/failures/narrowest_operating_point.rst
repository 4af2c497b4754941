Operating point with the third finger
=====================================

With finger C in every unit, the operating point of the whole filter fails to converge at several corners.
Dynamic and true gmin stepping and source stepping all fail, and ngspice falls back on a transient run, whose end state is not the settled loop.
The small-signal and THD posts refuse such a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Range
     - Operating point
   * - `make thd` at tt
     - narrowest
     - converges
   * - `make thd` at fast (ff, 5.5 V, −40 °C, high poly)
     - narrowest
     - falls back
   * - `make thd` at ff, 4.5 V, −40 °C, high poly
     - narrowest
     - converges
   * - `make thd` at sf and fs, 4.5 V, −40 °C, high poly
     - narrowest
     - falls back
   * - `make thd` at sf, 5.5 V, −40 °C, high poly
     - narrowest
     - falls back
   * - `make thd` at fs, 5.5 V, −40 °C, high poly
     - narrowest
     - converges
   * - `make thd` at slow (ss, 4.5 V, 105 °C, low poly)
     - wide
     - converges
   * - `make thd` at ss, 4.5 V, −40 °C, low poly
     - wide
     - falls back
   * - `make ac` at tt
     - narrowest
     - converges at k = 1 to 4
   * - `make ac` at slow
     - wide
     - converges at k = 1 to 3, falls back at k = 4 (V_cn 3.787 V against 4.106 V)
   * - `make ac` at fast
     - narrowest
     - converges at k = 1, falls back at k = 2 to 4 (V_cn 2.94 V against 4.54 V)

The same operating point alone at sf, 4.5 V, −40 °C and high poly converges in the narrow range.
Each of the following was tried on the operating point alone, at sf, 4.5 V and at fast in the narrowest range and at ss, 4.5 V, −40 °C in the wide range, and none converged:

* itl1 = 1000 with 50 gmin steps;
* a nodeset of V_cn, V_cp and the replica and reference nodes at the values that `make window` gives;
* the same nodeset with the floor, ceiling and settled comparator outputs at their expected states;
* a nodeset of the gate switches' series nodes, which float between two off PMOS in a disabled column.

The two-finger cells were run again for comparison.
There `make thd` at ss, 4.5 V, −40 °C and low poly converges and reads −57.99 dB, the same figure that the three-finger cells give from their fallback waveform.
`make ac` at slow converges at every setting, but at k = 3 true gmin stepping lands on a false state (V_cn 4.016 V against 4.106 V) and the tracking error reads −79.7%, which the check for a transient fallback does not catch.
So the operating point was already fragile before finger C, and the cause is not yet known.

The start-up bench at fast in the narrowest range (`make startup CORNER=ff VDD=5.5 TEMP=-40 PASSIVE=high NARROWEST=1`) settles to 1% in 15.8 to 18.8 µs from enable with 1.15 V of summed overdrive on finger C, so the loop itself starts and settles there.
This is open.
