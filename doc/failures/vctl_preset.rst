Tuning loop started with vctl low after the supply ramp
=======================================================

In the function bench at every corner the first enable after the supply ramp rested with V_cn near 0.08 V, the replica off, until the logic's watchdog restarted the analog; ready rose 121 µs after the analog enable.
A deck with more nodes saved (the function bench cut at 60 µs, tt) showed the cause.
While en is low a 1 µm PMOS presets vctl, the OTA output that carries the 59 pF of loop compensation, to the feedback node of the V_cn gain stage, so that V_cn starts at vdd.
That node is the tap of a 0.8 / 1.2 / 3.2 MΩ network, about 400 kΩ, so the preset has a time constant near 25 µs.
vdd reached 5 V at 10 µs and the logic raised the analog enable at 21.5 µs, when vctl had reached only 0.93 V against the 3.26 V it presets to.
Once enabled, the gain stage took V_cn to 0.08 V within 2 µs, and the OTA then charged vctl at about 3.7 µA, so V_cn came up only near 50 µs, after the watchdog's limit.
The startup bench never saw this, because its operating point is solved with en low, which charges vctl fully.

Fix: lofilter_vcp presets vctl from a divider of its own, res_high_po_0p35 of 64 and 120 µm, the ratio of the gain stage's feedback with V_cn at vdd at a tenth of its resistance, switched off by an NMOS when enabled.
Its time constant on vctl is about 2.5 µs, and it draws 27 µA while the filter is disabled.
The function bench at tt (`python3 benches/run.py function`, schematic) then settles V_cn at 4.64 V about 15 µs after the analog enable, and ready rises at 88.5 µs, 64 clocks after bias-good as the logic requires, instead of 142.5 µs.
With vdd arriving late, while en is already high (`make function-late`), the preset does not act, and ready rises at 302.5 µs, 102.5 µs after vdd is full (320.5 µs before the fix).
