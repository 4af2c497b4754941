Op-amp output common-mode offset
================================

The outputs sat 20 to 30 mV below vcm, because the first-stage loads run at about 0.9 V drain-source and the CMFB diode at about 1.0 V, and channel-length modulation skews the mirror ratio.
The CMFB load was sized to the measured ratio (1.9 times the diode) instead of the nominal one.
The residual offset is a few millivolts at the corners.
