# verify/: the sign-off of one cell
`check_cell CELL [SRCDIR] [OUTDIR]` (`make cells`, then `summary`) builds a cell through
grade/student_step and runs every check: template and pin access (template_check.tcl), Magic and
KLayout DRC in two arrangements (arrays.tcl), extraction (extract.tcl, cap_once.tcl, cap_check.tcl),
LVS of the .mag and of the GDS (lvs, lvs_gds), the R+C bench at tt and ss (sim.tcl,
sim_dynamic.tcl); report_lib.tcl holds the reports to the Liberty. Shared plumbing: common.sh,
limit, limits.txt, models.tcl.
Reads cells/<cell>/ (.cdl, .meta), tcl/delab/, $PDK_ROOT; writes build/cells/<cell>/ (report.txt).
Never shares: no layout script runs from here (only grade/student_step, sandboxed), and no figure of
char/ stands in for a check's own measurement.
