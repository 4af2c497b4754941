Phase margins read inside the outer loops
=========================================

The first stability benches folded each margin into 0 to 360°, so a loop past −180° at crossover or with the wrong sign at dc still printed a passing figure.
Read in (−180°, 180°] with the sign checked where the loop gain peaks, two loops of the first cut then had no sign to judge.
A1's differential return ratio was −31,000 at dc, because with A1's output opened the outer loop runs through A2, which has only C2 around it at dc and so acts as a gain of several thousand.
The V_cn buffer's local loop, measured inside the closed tuning loop, was −41 dB at dc and peaked near 180° at 630 kHz, because the outer loop's poles appear as zeros of a local return ratio.
The op-amp bench now opens the outer loop for ac at the far ends of R_fb, which lofilter_biquad brings out as their own ports, and judges each op-amp in its own integrator.
The tuning bench opens the outer loop for ac at the buffer input while it measures the local loops.
The margins are read by meas/margin.py from the loop gain that each bench writes.
At tt the margins of the first cut read 88.6 to 112.5° (differential) and 73.5 to 77.4° (common mode) with `signoff sim signoff/lofilter.toml opamp_pm --corner tt`.
