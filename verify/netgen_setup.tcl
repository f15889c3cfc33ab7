# netgen_setup.tcl: the netgen setup of cell LVS (verify/lvs): the kit's setup, then MOS W and L held
# to the hand CDL's sizes.
# The kit allows 1 % on W and L, so on a device wider than 0.5 um one grid step (0.005 um) passes.
# Our devices are drawn on the grid to exactly the CDL's sizes: a relative tolerance of 1e-4 (0.01 %)
# fails one grid step on any device narrower than 50 um and leaves room only for the float rounding
# of fingers merged in parallel (w add).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# the MOS classes our cells draw or may draw (the kit's low-voltage MOS list)
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8
             sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_mvt sky130_fd_pr__pfet_01v8_hvt} {
    foreach c {1 2} {
        if {[lsearch [cells list -all -circuit$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance {w 1e-4} {l 1e-4}
        }
    }
}
