Latch-up distance across the core
=================================

With the well taps only in a frame around each block, Magic's full rules reported 48 errors of LU.2.1 (n-diffusion in the isolated p-well more than 15 µm from a p-tap) and 192 of LU.3 (p-diffusion more than 15 µm from an n-tap).
Each finger is 12.4 µm of diffusion, and the twelve places and two dummies of a row span 195 µm, so the middle of the array was far from the frame.

Fix: a tap column runs from the bottom to the top of each block between every two places, in the 1.6 µm gap between the ends of neighbouring fingers, joined to the frame at both ends.
No diffusion is then more than about 7 µm from a tap, and every finger has a tap on both sides, so the dummy ring and the taps give every finger the same surroundings.
