Gate-drive window at both ends of the range
===========================================

The unit was meant to be sized so that V_cn stays 0.25 V below vdd at slow (ss, 4.5 V, 105 °C, low poly) and each device keeps 0.3 V of overdrive at the swing peaks at fast (ff, 5.5 V, −40 °C, high poly).
Unit sweeps show that the two ends need W/L about a factor of two apart, because the 5 V thresholds with the wells 0.6 V off the common mode are about 1.2 V (NMOS) and 1.3 V (PMOS) at fast, mobility falls about 2.3 times from fast to slow, and R_ref moves the other way (87 kΩ to 115 kΩ).
The unit was sized to the slow limit (NMOS 1.04/11.8 µm, PMOS 3.27/11.8 µm), which holds with about 70 mV to spare.
At fast the devices then keep under 0.1 V of overdrive at the peaks.
Tracking was recovered by shortening the replica's span (see the replica span note), but the unit's distortion at fast stays high, and the thd bench shows it.
