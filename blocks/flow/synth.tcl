# synth.tcl: Yosys (yosys -c) synthesis of one block onto our cells plus sky130_fd_sc_hd cells.
# Environment: BLK_TOP (top module), BLK_RTL (Verilog files), BLK_OUT (output folder, holds
# cells_bb.v from models.tcl), KIT_LIB (the kit's tt Liberty), BLK_DONT_USE (hd cells abc must not use).
#   1. coarse synthesis of the RTL (hierarchy flattened)
#   2. our rules: $alu -> ripple of $fa / incrementer bits (map/alu_ripple.v), then $fa, $mux,
#      4-input $reduce_and, incrementer bit -> our cells (map/cells.v)
#   3. the rest: fine-grained synthesis and abc onto the kit's hd cells (tt Liberty)
#   4. constants on conb_1, one-bit nets, netlist without attributes: BLK_OUT/<top>.v
yosys -import
set top $::env(BLK_TOP)
set out $::env(BLK_OUT)
set map [file dirname [info script]]/map
set lib $::env(KIT_LIB)

read_verilog -lib $out/cells_bb.v
read_liberty -lib $lib
foreach f $::env(BLK_RTL) { read_verilog -defer $f }
hierarchy -check -top $top
yosys proc
opt
# subcircuit extraction, in each module before flattening (logic shared across modules by the
# optimiser could hide a cell): each cell of BLK_EXTRACT (in order, larger cells first) replaces every
# subgraph of the coarse netlist that is structurally its functional model (cells_model.v, from the
# .meta); commutative inputs may swap. A cell not in the library is skipped (listed in extract.txt).
set fh [open $out/cells_model.v]; set models [read $fh]; close $fh
set xf [open $out/extract.txt w]
foreach c [expr {[info exists ::env(BLK_EXTRACT)] ? $::env(BLK_EXTRACT) : ""}] {
    if {![regexp "(module $c \\(.*?endmodule)" $models -> m]} { puts $xf "$c missing"; continue }
    # an output that is just an input (lod4's Y3 = D3) is left out of the needle: the design's net
    # already has its driver; that output of the extracted cell stays unconnected
    foreach {all o i} [regexp -all -inline -line {^\s*assign (\w+) = \(?(\w+)\)?;$} $m] {
        regsub -line [format {^\s*assign %s = .*\n} $o] $m "" m
        regsub -line [format {^\s*output %s;\n} $o] $m "" m
        regsub [format {(\([^)]*), %s([,)])} $o] $m {\1\2} m
    }
    set mf [open $out/extract_$c.v w]; puts $mf $m; close $mf
    # the needle gets the same coarse optimisation as the design (opt_merge shares its inverters)
    design -push
    read_verilog $out/extract_$c.v
    yosys proc
    opt
    design -save needle
    design -pop
    extract -map %needle
    puts $xf "$c extracted"
}
close $xf
synth -top $top -flatten -run begin:fine
# our mapping rules, then clean-up; the coarse cells left go on to the fine-grained flow
techmap -map $map/alu_ripple.v
techmap -map $map/cells.v
opt_clean
synth -top $top -run fine:check
# fine-grained logic onto the kit's cells
set dont {}
foreach c $::env(BLK_DONT_USE) { lappend dont -dont_use $c }
abc -liberty $lib {*}$dont
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
# a port driven straight from another port (inc8prio: grant[7] = req[7]) gets a kit buffer: two
# block pins on one net cannot both keep their names in the layout (LVS pin matching)
insbuf -buf sky130_fd_sc_hd__buf_2 A X
splitnets
opt_clean -purge
check -assert
hierarchy -check -top $top
tee -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/$top.v
