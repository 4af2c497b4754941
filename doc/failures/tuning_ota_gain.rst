Tuning OTA gain below 60 dB
===========================

The loop needs 60 dB of DC gain so that its finite gain costs under 0.1% of tracking.
The five-transistor OTA reaches only 37 to 54 dB with a 5 µA tuning current, and after the tuning current was halved the tune_pm bench read 41 dB at tt, 27 dB at slow and 49 dB at fast.
Two causes add up.
The 5 V PMOS load's output resistance barely grows with length in the kit's model (about 43 MΩ at 1 µA for L = 4 µm and 48 MΩ at L = 20 µm), and the OTA's output sat at V_cn, so at slow its output device kept only 0.27 V of headroom.
At slow the ac bench then read −1.72% at k = 1, of which about 1.6% was the 3.5 mV left between the OTA's inputs.

The V_cn buffer was made a non-inverting gain stage of 7.7 about 0.6·vdd (3.2 MΩ from V_cn to its feedback node, 0.8 MΩ to vdd and 1.2 MΩ to vss).
The OTA's output now sits between 2.9 and 3.7 V, near the balance point of its own load, and the stage supplies the missing gain.
The tune_pm bench reads loop_dc_db = 64.4 dB at slow, 71.3 dB at tt and 78.0 dB at fast, and the input difference at slow fell from 3.5 mV to 0.35 mV.
The ac bench reads −0.09 to +0.51% at slow, −0.16 to +0.35% at tt and −0.60 to −0.18% at fast (signoff sim with --samples 0, schematic).
Slow has the least gain, because there the replica's conductance changes least with V_cn.
