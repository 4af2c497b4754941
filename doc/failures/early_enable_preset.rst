Start-up with en soon after vdd
===============================

The enable bench with en rising 1 µs after vdd is up (vdd up in 1 µs, rst_n released at 1 µs, fc_sel = 01, clock 1 MHz, lofilter_ctrl in d_cosim) settled 75.39 µs after en at tt, and 77.09 µs with en high while vdd came up, against the specification's 50 µs (enable_early and enable_held through `benches/run.py`, commit 2b87288).
The unit conductance stayed at zero from the analog enable until the 48-clock watchdog disabled the loop, and it settled only after the restart.

Reset left the preset count of the off mode complete, so the first enable after reset raised the analog enable about 3.5 µs after vdd was up.
vctl's preset from the divider in lofilter_vcp, which runs only while the analog is disabled, has a time constant of about 2.5 µs (3.6 µs at cold) and needs about 12 µs from vdd.
With vctl low the tuning loop fell into its second equilibrium with the replica off and V_cn near vss.
bias-good came about 1.3 µs after the analog enable, well inside the 16 clocks after which the logic counts it as late and presets once more, so that rule did not act.
The enable bench raised en 12 µs after vdd, the startup bench solves its operating point with en low, which presets vctl fully, and the late-supply and ramp benches ramp vdd slowly enough for bias-good to come late, so no bench had started soon after the supply.

Fix: reset clears the preset count, so the first enable after reset also keeps the analog disabled for the 8-clock preset, counted from the release of rst_n, which is released once vdd is up.
The preset divider in lofilter_vcp is halved to 32 and 60 kΩ and its switch widened to 8 µm, so that vctl's preset is within 1% about 8 µs after vdd is up (7.5 µs at tt, 8.3 µs at ss, 4.5 V, −40 °C, high poly, against 13.9 and 15.2 µs before), and the divider draws 54 µA while the analog is disabled.
A longer first preset with the old divider was tried first, with copies of the logic built with each count, enable_early at cold and the startup bench at tt, 5.0 V, 27 °C, low poly.
With 8 clocks the loop at cold left the replica off for about 17 µs before it recovered by itself (40.02 µs after en), with 10 it did so for about 8 µs, and with 12 it settled 27.75 µs after en but still dipped, while the startup bench, which releases rst_n at 0.2 µs and raises en at 1 µs, then took 47.75 µs there and did not settle inside its 61 µs run with 10.
With the faster preset and 8 clocks, enable_early settled 20.72 µs after en at cold with high poly, 31.06 µs with low poly and 38.94 µs at slow, and the startup bench 43.78 µs at tt, 5.0 V, 27 °C, low poly and 39.00 µs at slow.
The startup_early and startup_held rows of lofilter_crossings.toml read 20.2, 38.94 and 20.72 µs and 21.9, 40.64 and 22.42 µs at tt, slow and cold (`signoff run` on commit 21db755).
