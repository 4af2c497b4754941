Tuning loop margin lost to the OTA's input capacitance
======================================================

The OTA's input pair was enlarged to 100/20 µm for an offset under 1 mV at 3σ.
Its gate capacitance of a few picofarads against the 100 kΩ of the replica and of R_ref put a pole near 300 kHz at fast, where the loop's gain per volt of V_cn is largest.
With the new gain stage in the loop and 29 pF at the OTA's output, the tune_pm bench read 22° at fast, crossing at 228 kHz.
With 39 pF it read 46° at 193 kHz (signoff sim, fast, schematic).

The pole cannot be moved without giving up offset, because the pair's capacitance and its matching both follow its area.
The compensation was changed to six 9.8 pF capacitors in series with 7 kΩ of res_high_po, whose zero near 400 kHz returns some of the phase.
A larger zero resistor raised the gain above the zero and crossed the loop closer to the V_cn driver's own crossover, which cost the driver's margin (next note).
With the OTA's loads later stacked (see "Tuning OTA offset"), the bench reads 57.5° at fast (178 kHz), 73.6° at tt (75 kHz) and 82.3° at slow (32 kHz).
The slow crossover is lower than in the first cut (37 kHz), and the startup bench at slow reads 6.5 to 25.4 µs against 18.0 µs before.
