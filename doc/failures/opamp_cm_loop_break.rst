Common-mode loop read at the wrong point
========================================

Breaking the common-mode loop at the CMFB sense midpoint gave a loop phase of −180° at DC.
With the CMFB opened there, a second common-mode loop closes through the input pair's tail and the first stage, and its gain exceeds one, so the return ratio at that point says nothing about stability.
The loop is now broken between the output stage and the sense resistors, which opens every common-mode path at once.
To let the opamp_pm bench do this on the real cell, lofilter_opamp brings its sense inputs out as senp and senn, which lofilter_biquad ties to the outputs.
