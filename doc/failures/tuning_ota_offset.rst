Tuning OTA offset above 1 mV
============================

The first sizing of the OTA for offset had a 100/20 µm NMOS pair and single 4/20 µm PMOS loads at 1 µA.
The mismatch split at slow (`make mismatch_split CORNER=ss VDD=4.5 TEMP=105 PASSIVE=low`, seeds 1 to 10, schematic) read 0.26% of tracking spread from the OTA alone, which is 0.59 mV at 1σ over the 0.22 V span of I_t·R_ref, or 1.8 mV at 3σ.
The pair accounts for only 0.26 mV of that.
The loads' threshold mismatch reaches the input scaled by their transconductance over the pair's, and at 0.5 µA a 4/20 µm load is near moderate inversion, so that ratio was about 0.28.
For a load of fixed length that product does not depend on its width, because a wider device matches better by as much as its transconductance grows.

Each load is now two 4/20 µm devices in series, which halves its share.
The split then reads 0.16% (0.36 mV, or 1.1 mV at 3σ), and the loop's DC gain at slow rose from 61.6 to 64.4 dB.
The longer loads lower the OTA's mirror pole, which took about 5° from the tuning loop's margin at fast (62.7° to 57.5°).
