Op-amp start-up path too weak
=============================

After the load split, the fixed loads overpowered the small start-up devices (W = 1 µm, L = 4 µm), and the operating point of a noise run came out latched with both outputs at vdd.
The start-up devices were widened to W = 8 µm, L = 1 µm so that they carry the whole tail current while the input pair is cut off.
Their bodies at vdd keep them at nanoamps in normal operation.
The startup bench starts every run with the op-amp nodes held at a rail.
