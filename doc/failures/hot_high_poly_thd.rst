THD at 4.5 V and 105 °C with high poly
======================================

The thd bench at tt and at ss, 4.5 V, 105 °C, high poly and MIM (`make thd CORNER=tt VDD=4.5 TEMP=105 PASSIVE=high VDD_DIG=1.62`, extracted core, commit a5f7b66) read −52.21 dB and −54.06 dB against the specification's −55 dB.
The start-up that seeds the bench ended in the wide range at both, and so did a start-up transient with lofilter_ctrl in the loop at tt.
No earlier run had put high poly and heat together at the lowest supply, because the limits pair 105 °C with low poly, and `make window` and the crossings of the README took high poly only cold or at 27 °C.

The tuning loop needs the least gate drive at this crossing, because high poly raises R_ref and heat lowers the thresholds.
`make window` put V_cn − vcm at 1.56 V at tt and 1.64 V at ss in the wide range, which leaves the NMOS 0.52 and 0.57 V of overdrive at vcm.
Hot devices need more than cold ones for the same distortion: the wide range at tt with low poly (0.72 V) read −61.5 dB and at ff with low poly (0.66 V) −59.7 dB (`make thd` at 4.5 V and 105 °C, commit a5f7b66), while 0.52 V read −52.2 dB.
In the narrow range V_cn settles 0.33 V under vdd at tt and 0.23 V at ss (`make window`), and the ceiling flag was set there, so the logic stepped wider.
The ceiling levels were 6 × 79 kΩ of high-po fed from the bias current, so they tripped about 0.30 V under vdd at typical poly and up to 0.39 V with high poly, and the narrow range at ss sat inside even the typical trip.

Fix: lofilter_ceiling_ref now takes both levels from a res_high_po divider of vdd, one 79 kΩ segment from each rail and 2.2 MΩ between, so the ceiling trips vdd/30 from either rail (0.15 V at 4.5 V, 0.18 V at 5.5 V), whatever the poly corner and temperature.
Across 40 mismatch samples the trip spreads by 7 to 8 mV (1σ), where the old levels spread by 10 to 21 mV (`make flags`).
Both crossings now settle in the narrow range, and the thd bench reads −59.09 dB at tt and −60.68 dB at ss, and −60.9 to −60.6 dB across ten mismatch samples at ss (thd_hot and thd_hot_mismatch rows of lofilter_crossings.toml, commit cc6e7c7).
The loop keeps its gain that close to the rail: with V_cn settled 0.139 V under vdd at ss, 3.95 V, 105 °C and low poly, the loop gain is 67.1 dB, its phase margin 79.5° and tracking within 0.39% (design review case Y1).
`make crossings` runs tracking, THD and start-up of a fresh enable at every crossing of supply, temperature, process and passive corner, and `make window` now includes the hot corners with high poly.

A finer range ladder was not tried.
The only range between wide and narrow that the three fingers as drawn can make, fingers b and c together, has 1/1.14 of the wide range's conductance, so it gives 14% more overdrive than wide, about 2 dB at tt, and any other ratio needs new fingers in the drawn core.
