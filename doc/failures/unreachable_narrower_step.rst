Step narrower that no run could reach
=====================================

The range search started every run in the narrowest range and stepped one range wider on the ceiling flag, and one range narrower on the floor flag once the loop had settled.
To keep a ceiling trip in one range and a floor trip in the next from toggling, a range that had shown the ceiling was not entered again in the same run.
The logic bench's reference model, written from the description of the control logic, showed that the two rules together leave the step narrower unreachable.
Every range wider than the narrowest is reached by a step wider from the next narrower range, which marks that range, and only a restart clears the marks, which also returns the range to the narrowest.
No sequence of the bench, directed or random, could make the step narrower, and the range bench had always counted no change narrower.

Fix: the step narrower, its direction register and the marks are removed from lofilter_ctrl, and the floor flag now only holds the range while both flags are set.
The logic bench, run with the new reference model against the control logic before the change (commit 5fced77) and after it, counts failures = 0 for both, and the range bench at ss and fs, 4.5 V, −40 °C still counts one change wider and none narrower (`make range`).
