THD after a move from the range chosen hot
==========================================

A part enabled at ff, 4.5 V and 105 °C with low poly and MIM settles in the wide range, because the narrow range would put V_cn 50 mV over the ceiling trip (`make window`).
Cooled to −40 °C without a new enable it kept that range, in which each array device has 0.37 V of overdrive at vcm, and THD at 1 Vpp and 10 kHz read −53.85 dB at 4.5 V and −54.23 dB at 5.5 V against the specification's −55 dB (thd_cooled at ff_cold_low and ff_cold_5v5_low, commit 3825b7e).
A fresh enable at the same crossings settles in the narrowest range.
With high poly the same move passed, at −56.91 dB at 4.5 V and −57.47 dB at 5.5 V, because the ceiling at vdd/30 already brings the hot enable to the narrowest range there.

The control logic searched only at the enable, once more 1024 clocks after bias-good and after a restart, and it never stepped narrower within a run.
The floor flag, the one flag that rises as the overdrive falls, trips at 0.35 V, well under what THD needs, and it only held the range.
Every bench enabled the filter at the corner that it judged, so no run held a range across a change of temperature or supply.

Fix: two room flags tell the logic that the next narrower range would fit.
In the narrower range the loop needs the ratio of the fingers' widths more conductance per volt, so V_cn there is about V_t + r·(V_cn − vcm − V_t) over vcm, with r = 1.59 from wide to narrow and 1.25 from narrow to narrowest (1.58 to 1.67 and 1.23 to 1.29 as `make window` reads them).
lofilter_room_ref makes the V_cn under which that prediction stays about 70 mV under the ceiling trip as a tap on a res_high_po string from vdd into a diode-connected array NMOS at vcm, 0.36 of the way up from the diode for the narrow range and 0.53 for the narrowest, and the mirrored string from a PMOS diode below vcm to vss for V_cp.
A room flag is set only while V_cn is under its NMOS level and V_cp over its PMOS level, so the prediction takes the lower threshold at sf and fs.
Once ready, lofilter_ctrl steps one range narrower when the room flag of its range has held for 16 clocks with the ceiling and floor clear, and a wider step within 64 clocks of a narrower one blocks further narrower steps for 1048576 clocks (1.05 s).
The same moves now end in the narrowest range, at −67.86 dB at 4.5 V and −68.89 dB at 5.5 V with low poly, and −56.91 dB at 4.5 V with high poly (thd_cooled, whose cold start-up takes the range that the room, ceiling and floor flags call for, commit 2b87288).
The range bench at ss and fs, 4.5 V, −40 °C shows the step in transient with the logic in the loop: after the forced step wider the room flag took the loop back to the narrowest range 16 clocks after ready rose, with ready low for 7 µs (`make range`, commit 2b87288).

A floor raised to the overdrive that THD needs was not used, because that need depends on temperature (about 0.55 V cold and 0.6 V hot) and the weaker device at fs, 5.5 V, −40 °C has only 0.534 V in the narrowest range, so such a floor would sit inside the legal window of the narrowest range.
