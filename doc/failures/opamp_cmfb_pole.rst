CMFB gate pole
==============

With the whole first-stage load on the CMFB-controlled devices at L = 4 µm, the CMFB gate node put a pole near 20 MHz and the common-mode phase margin fell to 49°.
The load was split into a fixed part biased from ib and a smaller CMFB-controlled part, so little capacitance hangs on that node.
The common-mode margin is now above 70° at tt in the opamp_pm bench.
