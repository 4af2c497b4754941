Replica chord far from the unit near threshold
==============================================

With I_t = 5 µA the replica spans vcm ± 0.25 V, and near threshold its chord conductance is no longer the small-signal conductance of a unit at vcm.
At fast the replica read 7% more conductive than a signal unit, and the ac bench gave a tracking error of −4.6% at k = 1.
The error grows with the square of the span, so both I_t legs of the tuning mirror were halved to 2.5 µA and the sink to 5 µA.
With the same unit the ac bench then read −1.1% at fast, −1.4% at slow and −0.6% at tt for k = 1 (make ac at each corner, schematic).
With the final unit of 0.94/2.95 µm, signoff run reads −0.67%, −1.72% and −0.59%.
The cost is a lower loop gain (41 dB at tt and 27 dB at slow in the tune_pm bench) and a doubled share of the OTA offset in the tracking budget.
