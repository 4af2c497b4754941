Gate-drive window at both ends of the range
===========================================

The unit was meant to be sized so that V_cn stays 0.25 V below vdd at slow (ss, 4.5 V, 105 °C, low poly) and each device keeps 0.3 V of overdrive at the swing peaks at fast (ff, 5.5 V, −40 °C, high poly).
Unit sweeps show that the two ends need W/L about a factor of two apart.
The 5 V thresholds with the wells 0.6 V off the common mode are about 1.2 V (NMOS) and 1.3 V (PMOS) at fast, mobility falls about 2.3 times from fast to slow, and R_ref moves the other way (87 kΩ to 115 kΩ).
The gate headroom at slow therefore bounds the unit's width, and at fast the devices keep under 0.1 V of overdrive at the peaks.
Tracking was recovered by shortening the replica's span (see "Replica chord far from the unit near threshold"), but the distortion at fast stays above the specification's −55 dB.
It is all third order, because the differential structure cancels the even harmonics.

Three attempts were made on THD at fast, each simulated on the schematic with `make thd CORNER=ff VDD=5.5 TEMP=-40 PASSIVE=high`, with slow headroom from `make ac CORNER=ss VDD=4.5 TEMP=105 PASSIVE=low`.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Unit (W/L in µm)
     - THD at fast
     - V_cp at slow, k = 1
   * - 1, sized with 70 mV of slow headroom to spare
     - NMOS 1.04/11.8, PMOS 3.27/11.8
     - −47.0 dB
     - 0.36 V
   * - 2, narrowed to the 0.25 V headroom limit
     - NMOS 0.94/11.8, PMOS 2.95/11.8
     - −50.7 dB
     - 0.257 V
   * - 3, weaker PMOS against the KP ratio
     - NMOS 0.94 to 1.2, PMOS 2.0 to 2.65
     - −50.6 to −54.4 dB
     - 0.12 to 0.23 V

The third attempt covered four sizes, and the slow corner was simulated for three of them (NMOS/PMOS 0.94/2.2, 1.04/2.4 and 1.2/2.0 µm).
It trades the slow headroom rule away for a few decibels and still misses −55 dB, so the unit stays at attempt 2.
Within the 5 V devices and well offsets that keep the junctions reverse-biased, this architecture leaves THD at fast unmet.
Ways out that change the architecture are a gate drive above vdd for the slow corner (a charge pump), or a smaller signal swing across each unit.
