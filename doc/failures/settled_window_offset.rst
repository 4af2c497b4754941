Settled window narrower than its comparators' offset
=====================================================

Each edge of the settled window was decided by lofilter_comp_p, with an 8/2 µm PMOS pair and 2/2 µm NMOS loads at 0.5 µA, behind 10/4 µm followers and 2/4 µm sinks in lofilter_window.
The flags spread deck (benches/flags_spread.sp) run on the cells of commit e6d797b, seeds 1 to 40, gave each edge a sigma of 9.0 to 11.2 mV against a mean half-window of 11 to 15 mV.
With rep_top at ref_top, the window was shut (an edge on the wrong side of zero) in 5 samples at tt, 9 at slow and 7 at cold, so settled never rose there and ready could not rise.

The comparator's offset was most of it.
The 2/2 µm loads have 4.1 mV of threshold mismatch each and the 8/2 µm pair 3 mV each, and at 0.25 µA both are near weak inversion, so the loads reach the input almost undivided.

The window edges now have a comparator of their own, lofilter_comp_win, with a 40/4 µm pair and 4/8 µm loads, and lofilter_window has 20/10 µm followers and 8/16 µm sinks.
With mismatch in one cell at a time (slow, seeds 1 to 20), the comparator alone gives 2.3 to 2.7 mV per edge and the followers, sinks and resistors alone 1.5 mV.
`make flags` then reads 2.4 to 3.1 mV per edge, and every edge keeps at least 5.3 sigma from rep_top = ref_top at tt, slow, fast and cold.

The first sizing of the new comparator had its second-stage NMOS at 8/8 µm, like its loads.
o1 swings by about 2 V at 0.25 µA, and the flags bench at tt then took 2.6 µs to drop settled after a 50 mV step of rep_top, against 0.33 µs before.
At 2/2 µm the response took 0.59 µs, but in the mask run at slow the enable surge through the large pair lifted o1 over the second stage's threshold, and settled and the ceiling flag pulsed to 1.44 V for about 0.1 µs at 1.2 µs after en.
At 4/4 µm o1 peaks at 0.58 V against 0.84 V at balance in that run, the mask run keeps both flags under 10 µV at all six corners of the flags bench, and settled responds in 0.6 to 1.1 µs.
