# compare/: our cells against the kit's
`kit_refs` extracts and simulates every catalogue kit reference once a run (kit_refs.tcl; kitref.tcl
matches pins by function; kit_sim runs one kit cell, kit_set a set); `lab_compare LABDIR OUTDIR`
prints a lab's table (compare.tcl); targets_data.tcl and targets.tcl judge each cell's catalogue
targets against tests/unmet.txt (targets.tcl --verdicts: the verdicts the datasheets state);
drv_check.tcl holds the bench's driver energy to a plain capacitor.
Reads $PDK_ROOT's hd layouts and Liberty, build/cells/, cells/*/*.meta; writes build/kit/, a
grading's kit/ folder and the files its caller names (build/targets*, build/drv_check).
Never shares: no kit cell is copied into the repository (extracted at run time), and a kit cell runs
on our bench (verify/sim.tcl), never on one of its own.
