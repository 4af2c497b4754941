Low phase margin in the tuning loop and servo
=============================================

The tuning loop and the midpoint servo first crossed near 1 MHz with 18 to 41° of phase margin, because the replica and R_ref resistance with the OTA's input capacitance put poles at 1 to 2 MHz.
The OTA tail was cut to 2 µA, the servo pair was moved to strong inversion at W/L = 1, and 4 pF was placed on the tuning node.
The crossovers now lie between 0.1 and 0.7 MHz and the tune_pm bench reads 80 to 90° at tt.
