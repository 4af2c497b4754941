Ready during a slow supply ramp
===============================

The function bench fails a run in which ready is high while vdd is below 90% of its final value, so that ready rising during the 10 µs and 100 µs ramps of the function and late-supply runs is caught.
The first run of `make function-ramp` at sf, 5.5 V, −40 °C and high poly, with vdd ramping from zero over 1 ms and en high, failed that check: ready rose at 848.5 µs with vdd at 4.67 V.
bias-good had tripped at about 4.2 V, the loop had settled in the narrowest range 64 clocks later, and the supply was then inside its 4.5 to 5.5 V range, so ready was right.
The limit of 90% of 5.5 V is 4.95 V, above the specification's minimum supply, and it can only be met on a slow ramp by a logic that waits for a ramp it cannot see.

Fix: the supply below which ready must stay low is a parameter of the function deck, ready_vdd_min, which the deck prints and the post script reads.
It stays at 0.9·vdd for the rows of the limits file and `make function`, so those checks are unchanged, and `make function-ramp` sets it to the 4.5 V minimum.
