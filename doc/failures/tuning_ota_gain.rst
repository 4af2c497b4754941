Tuning OTA gain below 60 dB
===========================

The loop needs 60 dB of DC gain so that its finite gain costs under 0.1% of tracking.
The five-transistor OTA reaches only 37 to 54 dB with a 5 µA tuning current, and after the tuning current was halved the tune_pm bench reads 41 dB at tt, 27 dB at slow and 49 dB at fast (loop_dc_db in signoff run).
The cause is the 5 V PMOS load, whose output resistance barely grows with length in the kit's model (about 43 MΩ at 1 µA for L = 4 µm and 48 MΩ at L = 20 µm).
This is still open.
A cascoded load or a second gain stage would fix it, but either changes the tuning loop's architecture and its compensation.
The tracking error that the ac bench prints includes this term, and it is within 2% at the three corners in signoff run.
