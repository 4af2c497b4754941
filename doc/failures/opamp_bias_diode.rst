Op-amp bias diode left open
===========================

The first netlist of lofilter_opamp had the gate of its ib diode on a net of its own, so the diode never conducted and every current in the cell was zero at the operating point.
The gate was tied to ib.
The op-amp's supply current at tt (about 400 µA in the startup bench) now shows the mirror at once.
