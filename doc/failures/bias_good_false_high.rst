Bias-good high at 1.5 V of a supply ramp
========================================

The first supply detector in lofilter_bias compared 1 µA of mirrored ibias against half the current of a diode, resistor and diode leg from vdd.
During the flags bench's ramp of vdd from 0 to 5 V over 100 µs with en already up, bias_good rose at 39 µs with vdd at 1.45 V.
Both currents were missing there, because the bias input needs about 4 V before the host's sink is met, so the comparison node floated low.
A second condition was added that does not depend on any mirrored current: a resistor pull-up against an NMOS on the ibias pin, which stays high until the pin rises off vss.
With it bias_good rose at 4.36 V at tt in the same run, before the NMOS link below was added.
