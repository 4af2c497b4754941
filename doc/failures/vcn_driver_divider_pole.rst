V_cn driver margin lost to its divider
======================================

The V_cn driver's gain of 7.7 is set by a 3.2 MΩ resistor to V_cn and 0.48 MΩ of divider to the rails.
The feedback node's resistance of 0.41 MΩ and the resistors' own capacitance to the substrate made a pole near 1 MHz, inside the driver's loop.
With the tuning loop's zero placed to recover its margin, the tune_pm bench read 33 to 49° on the driver's local loop at fast (local_deg_3, crossing at 0.7 to 0.8 MHz, signoff sim, schematic).

A 32 fF capacitor across the 3.2 MΩ resistor cancels the divider's pole, as in a probe divider.
The driver then reads 84° at fast, 86° at tt and 87° at slow.
A larger capacitor (100 fF) raised the driver's margin further but pulled the tuning loop to 54° at fast, because the stage's gain then falls within the tuning loop's band.
