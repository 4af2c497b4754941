Vias of the drawn core missing from its GDS
===========================================

The first run of layout/lofilter_rcore.tcl drew every via1, via2 and via3 as a square of its cut size (0.15 and 0.2 µm).
Magic's own DRC found no error, but writing the GDS ended with "1508 problems occurred", one for each via.
In Magic a contact spans its cut and the cut's border in both metals, so an area of the cut alone has no room for a cut, and nothing was written for it.
The GDS would have had every gate and terminal open.

Fix: each contact is painted at its cut plus the border that Magic's GDS rules give (via1 0.26 µm, via2 0.28 µm, via3 0.32 µm square).
`make layout` now fails when Magic reports problems while writing the GDS, so a dropped contact cannot pass unnoticed.
