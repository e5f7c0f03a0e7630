# The flow's final report merged the two corners

The first routed run of the sequencer gave one worst setup slack (3.24 ns) in
the final report of the ORFS flow, with no way to tell which of the slow and
fast corners it came from, and nothing to show that both had been timed.

Cause: the final report calls `report_worst_slack`, which reports over every
corner at once. The OpenROAD build on this machine times corners as scenes,
and its `report_worst_slack` takes no corner option.

Fix: a hook at the end of the final report (`POST_FINAL_REPORT_TCL`) writes
the worst path of each path group with `report_checks -scenes` for each
corner in turn, for setup and for hold, into `6_corners.rpt`. The flow bench
reads that report and fails unless it holds setup and hold paths at both
corners. On the first cut of the sequencer, setup binds at the slow corner
(3.205 ns, from the phi3 register to VALID) and hold at the fast one
(0.114 ns, inside the enable synchroniser).
