Well junctions with the kit's parasitic diode models
====================================================

The array wells were to carry their junctions in the core schematic: the NMOS p-well to its deep n-well, the deep n-well to the substrate, and the PMOS n-well to the substrate.
They were drawn as the kit's parasitic diodes (sky130_fd_pr__model__parasitic__diode_pw2dn, diode_ps2dn and diode_pd2nw), with areas and perimeters from the planned core of about 100 × 95 µm.

The operating point then went wrong without an error.
In the window deck the divider's vwell_n tap sat at −0.03 V instead of 1.46 V and vcm at 1.45 V instead of 2.5 V (tt, 5 V, 27 °C).
One pw2dn diode from a divider tap to vdd was enough to reproduce it.
Each of these models has a series resistance of 900e-12 Ω and a model area of 1e12, so ngspice adds an internal node behind about 1 pΩ.
Where the anode sits on a source the node is pinned and the diode behaves.
Where it sits on a resistive node, as a well tap does, ngspice reports a singular matrix at that internal node, gmin and source stepping fail, and the transient operating point settles on a wrong state.
With smaller areas the run converges but still settles 0.1 to 0.9 V off (a 100 kΩ divider at 2.5 V read 1.64 V with 100 µm² and 2.50 V only with 1 µm²).
The kit has no instance parameter that raises the series resistance.

The diodes were taken out of the core again, so the well junctions are still not in the schematic.
Their capacitance is small against the 1.8 pF of MIM bypass on each well tap, and their leakage at 105 °C is under 1 nA (a pw2dn diode of 1000 µm² at 3 V reverse, driven from a source).
A way in would be a model of the same junctions without the series resistance, which the kit does not provide.
