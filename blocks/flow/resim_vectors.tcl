# resim_vectors.tcl NETLIST TOP COUNT SEED PERIOD_NS OUTDIR: the vector set of the block energy
# comparison (tclsh), and the Icarus bench that turns it into the activity OpenSTA reads.
#   OUTDIR/vectors.txt  "ports P..." (every input bit of TOP, in OpenSTA's order: sorted by name),
#                       then COUNT words, one character a port: random bits from Tcl's generator
#                       seeded with SEED (the same words on every machine and run)
#   OUTDIR/tb.v         TOP's inputs take word 0 at time 0; the dump of TOP's instance (every level:
#                       the cells' pins) starts one period later, once everything has settled; word k
#                       follows at (k + 1) periods; the run ends at (COUNT + 1) periods. The dump thus
#                       spans COUNT periods from a settled start, as the ngspice run of the same words
#                       does from its DC operating point (resim_spice.tcl energy), and its last time
#                       stamp ends the window OpenSTA divides the toggles by.
lassign $argv netlist top count seed period outdir
set fh [open $netlist]; set text [read $fh]; close $fh
if {![regexp "(?s)\\mmodule\\s+$top\\s*\\((.*?)\\mendmodule" $text -> body]} { error "no module $top in $netlist" }
set ins {}; set outs {}
# port declarations: "input [7:0] a;", "input a, b;"
foreach {-> dir msb lsb names} [regexp -all -inline {\m(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);} $body] {
    foreach name [split [string map {" " ""} $names] ,] {
        if {$msb eq ""} { set bits [list $name] } else {
            set bits {}
            for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} { lappend bits "$name\[$i\]" }
        }
        if {$dir eq "input"} { lappend ins {*}$bits } else { lappend outs {*}$bits }
        lappend decl [list $dir $msb $lsb $name]
    }
}
if {![llength $ins]} { error "$top has no input port" }
set ins [lsort -dictionary $ins]

expr {srand($seed)}
set words {}
for {set k 0} {$k < $count} {incr k} {
    set w ""
    foreach p $ins { append w [expr {rand() < 0.5 ? 0 : 1}] }
    lappend words $w
}
set fh [open [file join $outdir vectors.txt] w]
puts $fh "ports $ins"
puts $fh [join $words \n]
close $fh

# the bench: one reg or wire a port, the block by named ports
set v {"`timescale 1ns / 1ps" "module resim_tb;"}
set conn {}
foreach d $decl {
    lassign $d dir msb lsb name
    set range [expr {$msb eq "" ? "" : "\[$msb:$lsb\] "}]
    lappend v "    [expr {$dir eq "input" ? "reg " : "wire"}] $range$name;"
    lappend conn ".$name\($name\)"
}
lappend v "    $top dut ([join $conn {, }]);"
proc assign {w} {
    global ins
    set a {}
    foreach p $ins b [split $w ""] { lappend a "$p = 1'b$b;" }
    return [join $a " "]
}
lappend v "    initial begin" "        [assign [lindex $words 0]]" \
    "        #$period \$dumpfile(\"activity.vcd\"); \$dumpvars(0, dut);"
foreach w [lrange $words 1 end] { lappend v "        #$period [assign $w]" }
lappend v "        #$period \$finish;" "    end" "endmodule"
set fh [open [file join $outdir tb.v] w]; puts $fh [join $v \n]; close $fh
puts "vectors: $count words of [llength $ins] inputs (seed $seed), bench tb.v"
