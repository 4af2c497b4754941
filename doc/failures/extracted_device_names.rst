Benches reading devices inside the extracted core
=================================================

The first ac run at tt on the extracted core (`signoff sim signoff/lofilter.toml ac --corner tt`) was voided in every sample.
The ac, noise, startup and range benches and the window deck read the g_ds or threshold of array fingers by their schematic names (xmn_rin_p0a and so on), and the extraction numbers its devices afresh (x0 to x391).

Fix: benches/core_devices.py reads the core's netlist as the benches simulate it and finds each array finger by its gate net and its two ends, then writes build/seed/core_devices.spice with the device of every finger.
The benches include that file in their control sections and probe through it.
The extraction that each sign-off run makes gave the same netlist, device for device, as `signoff extract`, which the map is taken from.
The noise bench now prints every array finger, and its post script keeps the 48 of columns 0 and 1.
A map that does not find exactly 96 fingers of each type stops `make netlist`.
