V_cn buffer with positive feedback
==================================

The first V_cn buffer fed its output back to the non-inverting input, which with a PMOS output stage gave positive feedback and pinned V_cn at vdd.
The feedback was moved to the gate on the diode side of the load mirror.
