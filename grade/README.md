# grade/: the lab grader
`grade_lab LABDIR [STUDENT_DIR]` (labs/*/grade) grades a lab's cells: student_step runs the
student's script in Magic inside sandbox (build_cell.tcl, child_commands.txt, grader_limits.txt),
accepts its .mag (accept_mag.tcl) and writes the GDS outside (write_gds.tcl); verify/check_cell
judges it, hints advise, compare/lab_compare compares. lab_block builds lab 04's block;
make_skeleton.tcl, make_stub.tcl and make_kit make the skeletons and the student kit; pristine
hashes the graded files.
Reads a student's folder, cells/ (.cdl, .meta), labs/; a grading writes only build/labs/<lab>/<student>/.
Never shares: the student's code runs only in the sandbox, no verdict is read from what it prints,
and no reference layout script reaches the kit.
