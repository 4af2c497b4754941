Preset of vctl unfinished at the cold corner
============================================

At cold (ss, 4.5 V, −40 °C, high poly) 3 of the 20 mismatch samples of the ac bench (`signoff sim signoff/lofilter.toml ac --corner cold --samples 20`, samples 1, 3 and 4) gave no operating point: Newton failed from the nodesets, and ngspice's transient operating point ended in the equilibrium with the replica off and V_cn at 0.05 V.
The other samples and the nominal run solved, in the narrowest range.
A copy of sample 1's deck that wrote out the seeding transient showed the cause.
The transient starts from zero with uic, and en rises at 10 µs, after the preset of V_cn and vctl.
vctl had reached only 2.42 V of the 2.93 V that the preset divider gives, because the 1/0.5 µm PMOS that connects vctl to the divider charged the 59 pF almost linearly at about 15 µA, its own saturation current at ss and −40 °C.
The V_cn gain stage then drove V_cn to 0.09 V, the replica turned off, and the OTA pulled vctl up at about 12 mV/µs, so the loop was still slewing (V_cn at 3.9 V) when the transient ended at 60 µs.
The nodeset came from that unsettled state, so this was a bench that could not seed the sample and not a loop railed under the ceiling trip.
The circuit has the same weakness: a normal enable 12 µs after the supply started at cold with vctl short of its preset, and the enable bench settled in 24.3 µs at cold instead of about 13 µs.

Fix: the preset switch is 4/0.5 µm, so that the divider's own time constant (about 3.6 µs at cold) sets the preset.
The same sample then seeds in the narrowest range, settles by 42 µs of the seeding transient and solves at every setting with the replica 0.40% from a unit (`ngspice` on a copy of the sample's deck), and the enable bench at cold settles in 16.7 µs (`signoff sim signoff/lofilter.toml enable --corner cold --samples 0`, schematic).
