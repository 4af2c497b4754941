Threshold reference pulling vcm
===============================

The threshold reference sources the NMOS diode's current into vcm and sinks the PMOS diode's current from it, and vcm has about 125 kΩ of source resistance.
In the first cut the PMOS mirror leg gave 0.33 µA and the NMOS leg 0.19 µA, so vcm stood 17.6 mV above vdd/2 at tt in the flags bench.
The PMOS leg was narrowed from 1.6 to 0.7 µm, which brought the error to 1.2 mV at tt, 1.9 mV at slow and −0.2 mV at fast.
The mirrors are of opposite types, so the balance moves with the skewed corners (6.0 mV at fs, 4.5 V, −40 °C), and this is still open.
