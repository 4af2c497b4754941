Narrow mirror legs in the threshold reference
=============================================

The floor trip point spread from 0.339 to 0.464 V of overdrive across tt, slow, fast and ff, sf and fs at 4.5 V and −40 °C.
An operating point of the threshold reference alone showed that most of it came from the PMOS side.
Its 0.8 µm sink, mirrored from the 8 µm diode of the ib line, carried 0.14 µA at fs and 0.23 µA at sf for a design value of 0.2 µA, because the narrow-width shift of the threshold moves with the corner.
The leg now is 2 µm wide and 10 µm long at the same ratio, which held the sink within 0.187 to 0.193 µA at fs, sf, tt and slow.
The source of the NMOS side was resized the same way, to 3.2 µm by 10 µm, which brings its leg to about 0.17 µA.
With the floor moved to 0.35 V (RF of 6 × 130 kΩ), the trip spread fell to 0.309 to 0.368 V.
The rest follows the diodes' own overdrive, which is lowest when cold, and fs at 4.5 V and −40 °C stays 0.04 V under the target.
