NaN from a fully-on switch in .noise
====================================

The enable inverter of lofilter_opamp had an nfet_g5v0d10v5 that sat fully on at zero drain-source voltage in normal operation.
The kit gives such a device negative channel noise, and the total output noise of the noise bench came out as NaN.
The inverter and the NMOS pull-downs were removed, and a single PMOS switch on the mirror gate turns the cell off, with lofilter_bias stopping ib at the same time.
