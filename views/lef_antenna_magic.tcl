# lef_antenna_magic.tcl: batch Magic (from views/lef_antenna, in the folder of the .mag copies): for
# every cell of LA_CELLS, Magic's own LEF with antenna figures (extract do antenna: the gate and
# diffusion types of the extract style; lef write -hide), <cell>.lef here.
foreach c $::env(LA_CELLS) {
    load $c
    extract do antenna
    extract all
    lef write $c -hide
}
quit -noprompt
