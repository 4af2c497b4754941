Low phase margin in the tuning loop and servo
=============================================

The tuning loop and the midpoint servo first crossed near 1 MHz with 18 to 41° of phase margin, because the replica and R_ref resistance with the OTA's input capacitance put poles at 1 to 2 MHz.
The OTA tail was cut to 2 µA, the servo pair was moved to strong inversion at W/L = 1, and 4 pF was placed on the tuning node.
The tune_pm bench then read 89.6° at tt with the tuning loop crossing at 84 kHz, 81.1° on the servo at 304 kHz, 91.6° on the V_cn buffer at 4.3 MHz and 81.1° on the V_cp stage at 2.0 MHz.
At slow the tuning loop crossed at 37 kHz and at fast at 195 kHz (signoff sim of that circuit at each corner, schematic).
