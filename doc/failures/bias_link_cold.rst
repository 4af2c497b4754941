Bias starved at sf, −40 °C and 4.5 V
====================================

The flags bench at sf, 4.5 V, −40 °C and high poly drew 5.2 µA in the flags block against 9.4 µA at the other corners, and bias_good never rose.
The ibias pin sat at −0.62 V, so the host's sink was not met and every mirrored current was short.
The PMOS link that joins the cascode gate to ibias had its source at 1.3 V and its body at vdd, and with that body effect it stayed off.
An NMOS link driven by en was placed beside it, and the same run then drew 9.4 µA and bias_good rose at 4.36 V.
The other benches of the filter were not rerun at this crossing after the change.
