Array distortion at 0.4 V of overdrive
======================================

The THD budget gave the arrays −60 dB with at least 0.4 V of overdrive at vcm on the weaker device.
The schematic does not meet it.
At tt (5.0 V, 27 °C) the wide range leaves the devices 0.46 V (NMOS) and 0.52 V (PMOS), and `make thd` reads −54.3 dB.
The narrow range at the same corner (`make thd NARROW=1`) leaves 0.77 V and 0.82 V and reads −61.7 dB.
The 7.4 dB between the two follows the square of the overdrive ratio, as third-order distortion of a triode device does.
At fast in the narrow range (0.44 V and 0.48 V) it reads −52.6 dB.

To check that the narrower well offsets are not the cause, the tt run was repeated with the wells moved back to the first cut's 5/8 and 3/8 of vdd on the same divider.
It read −53.8 dB, within 0.5 dB of the new offsets.

By the same square law the specification's −55 dB needs about 0.5 V of overdrive on the weaker device, and −57.6 dB with the op-amps added needs about 0.55 V.
At 4.5 V and −40 °C, |V_tp| is up to 1.31 V (sf) and the ceiling leaves V_cn − vcm at most 1.90 V with its margin, so the PMOS can reach only about 0.59 V there in any range.
A floor near 0.5 V therefore leaves a window of under 0.1 V at those corners, too narrow for two ranges and for three.
The third range (see "Third range" under "Gate-drive window at both ends of the range") leaves 0.53 to 0.57 V on the weaker device at those corners, and THD there reads −56.9 to −60.0 dB.
