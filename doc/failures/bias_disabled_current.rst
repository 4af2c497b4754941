Bias cell current while disabled
================================

With en low, the host's sink pulled ibias below vss, which turned on the NMOS diode link and drew 11 µA from vdd.
A PMOS link in its place leaked 8 µA through junction breakdown, because the pin then fell to about −19 V in the testbench.
An NMOS clamp from ibias to vss was added, so that the host's sink is fed from vss while the filter is off, and the cell draws picoamps.
