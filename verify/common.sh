# Shared shell settings for the scripts of verify/, grade/ and compare/: tool commands, each under a
# CPU-time limit with a wall-clock hang guard 10x above it (verify/limit: no verdict depends on the
# wall clock).
: "${PDK_ROOT:?PDK_ROOT must be set (the folder holding sky130A)}"
[ -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] || {
    echo "PDK_ROOT='$PDK_ROOT' holds no sky130A kit (\$PDK_ROOT/sky130A/libs.tech): set PDK_ROOT to the folder holding sky130A" >&2
    exit 2; }
export PDK_ROOT
DELAB_TOP=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
TECH=$PDK_ROOT/sky130A/libs.tech
MAGIC_RC=$TECH/magic/sky130A.magicrc
KLAYOUT_DECK=$TECH/klayout/drc/sky130A_mr.drc
NETGEN_SETUP=$TECH/netgen/sky130A_setup.tcl
SPICE_LIB=$TECH/combined/sky130.lib.spice
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

export LIMIT=$DELAB_TOP/verify/limit   # exported: functions run by xargs use it too
# magic_run CPU_S SCRIPT LOG: Magic in batch; stdin closed so a Tcl error cannot leave it at a prompt
magic_run() { "$LIMIT" "$1" magic -dnull -noconsole -rcfile "$MAGIC_RC" "$2" </dev/null >"$3" 2>&1; }

# klayout_drc GDS TOPCELL XML LOG: the kit's deck with FEOL, BEOL and off-grid checks
klayout_drc() {
    "$LIMIT" 600 klayout -b -r "$KLAYOUT_DECK" -rd input="$1" -rd top_cell="$2" -rd report="$3" \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"$4" 2>&1 || return 1
    # count <item> entries in the report database
    grep -c '<item>' "$3" || true
}
