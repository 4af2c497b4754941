Settled reported in the equilibrium with the replica off
========================================================

The first run of `make function-ramp` at sf, 5.5 V, −40 °C and high poly (vdd ramping from zero over 1 ms with en high, control logic of commit fc7b6ec) failed the function bench's check that ready stays low while vdd is under 90% of its final value, because ready rose at 848.5 µs with vdd at 4.67 V.
A second run with that check lowered to 4.5 V, which was withdrawn once the cause was known, showed ready falling again at 880.5 µs and the watchdog restarting the loop at 927.5 and 1002.5 µs, and the tones met the Butterworth within 0.05 dB once ready rose again at 1078.5 µs in the narrowest range.
A copy of the deck with the tuning nodes saved up to 850 µs showed the cause.
The logic enabled the analog at 24.5 µs, with vdd at 0.1 V, to wait for bias-good, so vctl was never preset.
V_cn stayed near vss while vdd rose and was 0.50 V at 820 µs with V_cp at 4.0 V, so both replica devices were off and the servo had lost the replica's midpoint (1.60 V against vcm at 2.25 V).
Both I_t legs then starved alike in their mirror's degeneration, rep_top and ref_top sat within 1 mV of each other at 3.89 V, and the settled window reported settled from 760.8 µs, while the floor flag was set from 379.5 µs on.
The watchdog restarts only a loop that is not settled, so it waited until the rising supply moved the two tops apart.
After the first restart the loop tracked the 5.5 V/ms ramp with rep_top 17.6 mV over ref_top, at the edge of the settled window, and the watchdog restarted it once more before vdd was up.

Fix: lofilter_ctrl now counts the loop as settled only while the floor flag is clear, so this equilibrium never gives ready and the watchdog restarts it from a preset, whatever brought the loop there.
bias-good that arrives more than 16 clocks after the analog enable means that vdd ramped with vctl unpreset, and the logic then presets once more before the run starts.
Watchdog restarts count towards halt only from the edge of the second search on, 1024 clocks of bias-good after the enable, so the restarts of a loop that tracks a ramp cannot use up the three that are allowed.
The logic bench covers the three rules with the sequences replica_off_settle, late_bias and never_settles.
On commit 952af5f the same run presets once more at 783.5 µs, is restarted by the watchdog, uncounted, at 842.5, 916.5 and 993.5 µs while vdd rises, and raises ready at 1069.5 µs in the narrowest range, with every tone within 0.051 dB (`make function-ramp`).
