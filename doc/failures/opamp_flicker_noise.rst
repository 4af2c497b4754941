Flicker noise of the first-stage loads
======================================

With the first-stage loads at L = 1 µm, each load gave about 55 µV of 1/f noise at the output, and the op-amps' share of the 1 to 100 kHz noise came to 62 µVrms against a budget of 25 µVrms.
The loads became long, low-transconductance devices, which brought the share to about 18 µVrms in a biquad with noiseless resistors.
