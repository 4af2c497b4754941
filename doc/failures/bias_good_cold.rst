Bias-good tripping at the minimum supply when cold
==================================================

bias_ok is high when en is high, the supply detector's node det has fallen and the starved node has fallen.
On the cells of commit e6d797b, the flags spread deck (benches/flags_spread.sp, seeds 1 to 40) put the trip at cold (ss, 4.5 V, −40 °C, high poly) at 4.433 ± 0.043 V with the host's sink at 10 µA, and 4 of the 40 samples stayed low at 4.5 V.

Both conditions had a strong negative temperature coefficient.
The starved node was a 1/1 µm NMOS on the ibias pin against 1 MΩ of pull-up, so it released only once vdd exceeded the two PMOS diode drops of the bias input and an NMOS threshold.
The detector leg was a 2/4 µm PMOS diode, 600 kΩ and a 4/4 µm NMOS diode, whose two threshold drops rise by about 0.23 V from 105 °C to −40 °C, and it compared half the leg's current with 1 µA mirrored by a 2/4 µm PMOS from the 20/4 µm input diode.
In DC sweeps of lofilter_bias alone with a 10 µA sink, starved released at 4.38 V and det fell at 4.37 V at cold, and at ss, −40 °C and low poly starved released at 4.41 V with det at 3.95 V, so the release of starved set the trip at most corners.

The starved node now reads the bias mirror's own current: 1 µA from the cascode mirror into an NMOS diode (fed), which drives the NMOS against the pull-up at four times its size, so starved falls at about 2 V once the mirrors carry current.
The detector leg is a 4/20 µm PMOS diode, the same 600 kΩ and a 4/20 µm NMOS diode, both near their zero-tempco current density at 2 µA, and it compares the leg's current, mirrored 1:1, with 2 µA from a 16/16 µm PMOS, so the trip moves mostly with the poly corner and the host's current.
`make flags` then puts the trip at cold at 4.267 ± 0.024 V with 10 µA and 4.090 ± 0.024 V with 9 µA, and at slow with 9 µA at 3.926 ± 0.020 V, 11.6 sigma over the lowest supply at which the loop still tunes there (3.70 V, benches/flags_tune.sp).

With the detector's cascode at 16/16 µm, like the mirror under it, det lagged a supply ramp of 10 mV/µs by about 12 µs, because the cascode's source node carried 0.5 pF of gate, and bias-good rose at 4.38 V at cold against 4.26 V in a DC sweep.
The cascode is now 4/4 µm, and the lag fell to about 20 mV at that ramp.
The spread deck crosses each trip on a rising and a falling ramp and averages the two, so its figures do not carry the lag.
