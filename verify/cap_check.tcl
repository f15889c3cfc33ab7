# cap_check.tcl: does a netlist carry each net's capacitance once? (run with tclsh)
#   tclsh verify/cap_check.tcl NETLIST CONLY [TOL_PCT]
# Every net's total capacitance in NETLIST (all capacitors on the net's nodes, to any other net; a
# node's net is the one NETLIST's resistors join it to, whatever its name) is
# compared with its total in CONLY (Magic's C-only extraction of the same layout): within TOL_PCT
# (default 2 %) for every net with more than 0.01 fF. Prints one line "cap_once <detail>" and exits 0
# when every net is within, 1 otherwise (the worst net named).
source [file join [file dirname [info script]] cap_once.tcl]
lassign $argv netlist conly tol
if {$tol eq ""} { set tol 2.0 }
proc net_totals {caps} {
    set d [dict create]
    foreach c $caps {
        lassign $c a b v
        set na [cap_net $a]; set nb [cap_net $b]
        if {$na eq $nb} continue
        cap_add d $na $v; cap_add d $nb $v
    }
    return $d
}
set want [net_totals [cap_lines $conly]]
# each node of NETLIST in the net its resistors join it to (verify/cap_once.tcl: cap_netmap)
set ::cap_map [cap_netmap $netlist [cap_netset $conly]]
set got [net_totals [cap_lines $netlist]]
set worst 0.0; set wnet ""; set n 0
foreach net [lsort -unique [concat [dict keys $got] [dict keys $want]]] {
    set w [expr {[dict exists $want $net] ? [dict get $want $net] : 0.0}]
    set g [expr {[dict exists $got $net] ? [dict get $got $net] : 0.0}]
    if {$w < 1e-17 && $g < 1e-17} continue
    incr n
    set e [expr {$w > 0 ? 100.0 * ($g / $w - 1) : 1e9}]
    if {abs($e) > abs($worst)} { set worst $e; set wnet $net; set wg $g; set ww $w }
}
set ok [expr {abs($worst) <= $tol}]
if {$wnet eq ""} { set d "$n nets, each equal to the C-only extraction" } else {
    set d [format "%d nets, worst %s %+.2f %% (%.3f fF, C-only %.3f fF; limit %s %%)" $n $wnet $worst [expr {$wg*1e15}] [expr {$ww*1e15}] $tol]
}
puts "cap_once $d [expr {$ok ? "PASS" : "FAIL"}]"
exit [expr {!$ok}]
