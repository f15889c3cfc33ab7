# targets.tcl CATALOGUE DATA UNMET [RESULTS] [options]: every line of the catalogue against what this
# run built and measured, and the unmet list against both.
#   CATALOGUE  ../shared/spec/catalogue.txt (cells and their targets, rules, labs, blocks, views,
#              sign-off steps, faults)
#   DATA       the cells' figures (compare/targets_data.tcl)
#   UNMET      tests/unmet.txt
#   RESULTS    this run's test lines ("name<TAB>PASS|FAIL<TAB>detail", tests/run), read with
#              tests/catalogue_map.txt: a non-cell line is built when every test the map names for it
#              ran and passed
# A cell line is built when cells/<cell>/ holds it; then each of its targets is judged:
#   area     LEF area (to the catalogue's 0.01 um2) at most area_max
#   edp_tt   worst delay x energy per toggle (the cell's VPWR plus its input drivers' supplies) over the
#   edp_ss   kit reference's on the same bench, at most edp_max, at tt and at ss
#   sstt     worst delay at ss over worst delay at tt, at most sstt_max
#   met2     no layer at metal2 or above (rule no_met2_in_cells)
#   pincap:P each input's capacitance over the kit reference's largest at most input_cap_max_ratio
#   maxcap:O each full-swing output's max_capacitance at least its kit counterpart's (rule
#            maxcap_at_least_kit; a dont_use lab cell is exempt)
# Every target missed is a row "target:<cell>:<term>" of UNMET whose measured column starts with the
# figure measured now (within 2 %, or equal for a layer list); every line not built is a row
# "catalogue:<kind>:<name>" whose measured column is "not built yet". A row of either kind that is not
# required (the line is built, the target met) fails too: it leaves in the commit that meets it.
# Options: --table FILE  write the table (a line a cell) there
#          --rows        print the rows required now, in UNMET's format (to write the list from)
#          --only ID     judge one row id alone: exit 1 if it is required (the target is missed, the line
#                        not built), 0 if not (the gate cases, tests/gates/targets)
#          --verdicts FILE  write each built cell's reference, area and EDP verdicts there, a line each
#                        ("<cell> ref <reference>", "<cell> area|edp_tt|edp_ss <measured> <limit> ok|MISS",
#                        "<cell> missing <what>"), and exit 0 (the datasheets state them, docs/datasheet.tcl)
# Exit 0 when the unmet list holds exactly the required rows with their figures, 1 otherwise.
set top [file dirname [file dirname [file normalize [info script]]]]
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set args {}; set table ""; set rowsmode 0; set only ""; set verdicts ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --table { set table [lindex $argv [incr i]] }
        --rows  { set rowsmode 1 }
        --only  { set only [lindex $argv [incr i]] }
        --verdicts { set verdicts [lindex $argv [incr i]] }
        default { lappend args $a }
    }
}
lassign $args catalogue datafile unmetfile resultsfile

# --- the catalogue ---
set clines {}; set rules [dict create]
foreach l [split [readfile $catalogue] \n] {
    set l [string trim [regsub {#.*$} $l ""]]
    if {$l eq ""} continue
    set kind [lindex $l 0]
    switch -- $kind {
        rule { dict set rules [lindex $l 1] [expr {[llength $l] > 2 ? [lindex $l 2] : 1}] }
        cell { lappend clines [list cell [lindex $l 1] [lrange $l 2 5]] }
        lab - block - view - signoff - fault { lappend clines [list $kind [lindex $l 1] {}] }
        default { puts "targets: catalogue line of unknown kind: $l"; exit 1 }
    }
}
# --- the figures ---
set D [dict create]
foreach l [split [readfile $datafile] \n] {
    if {[llength $l] < 3} continue
    set cell [lindex $l 0]; set key [lindex $l 1]
    switch -- $key {
        pincap - maxcap { dict set D $cell $key [lindex $l 2] [lrange $l 3 end] }
        missing         { dict lappend D $cell missing [lrange $l 2 end] }
        default         { dict set D $cell $key [lrange $l 2 end] }
    }
}
# --- this run's test results, and the map from catalogue lines to them ---
set R [dict create]
if {$resultsfile ne "" && [file exists $resultsfile]} {
    foreach l [split [readfile $resultsfile] \n] {
        set f [split $l \t]
        if {[llength $f] >= 2} { dict set R [lindex $f 0] [lindex $f 1] }
    }
}
set MAP [dict create]
foreach l [split [readfile [file join $top tests catalogue_map.txt]] \n] {
    if {[regexp {^\s*(#|$)} $l]} continue
    set f [lmap x [split $l |] { string trim $x }]
    dict set MAP [lindex $f 0] [lrange $f 1 end]
}
# a non-cell line is built when each test the map names for it ran in this run and passed
proc built_by_tests {kind name} {
    global MAP R
    if {![dict exists $MAP "$kind $name"]} { return "no test in tests/catalogue_map.txt" }
    foreach pat [dict get $MAP "$kind $name"] {
        set hit [dict filter $R key $pat]
        if {![dict size $hit]} { return "no test '$pat' ran" }
        dict for {k v} $hit { if {$v ne "PASS"} { return "$k: $v" } }
    }
    return ""
}

# --- judging ---
set req [dict create]    ;# row id -> {measured text, figure}
set errors {}
proc need {id measured {what ""} {target ""}} { global req WHAT; dict set req $id $measured; set WHAT($id) [list $what $target] }
proc num {x} { format %.3f $x }
set VERD {}
proc verdict {args} { global VERD; lappend VERD [join $args] }
set tab {}
set fmt "%-22s %-19s %-10s %-12s %-12s %-11s %-12s %-12s %s"
lappend tab [format $fmt cell "area um2 (max)" "x kit area" "EDP tt/kit" "EDP ss/kit" "ss/tt" "pin cap/kit" "maxcap/kit" "metal2"]
set ratio_max [expr {[dict exists $rules input_cap_max_ratio] ? [dict get $rules input_cap_max_ratio] : ""}]
foreach cl $clines {
    lassign $cl kind name targ
    if {$kind ne "cell"} {
        set why [built_by_tests $kind $name]
        if {$why ne ""} { need catalogue:$kind:$name "not built yet" "catalogue $kind $name" "built, and checked by the tests tests/catalogue_map.txt names" }
        continue
    }
    lassign $targ ref amax emax smax
    if {![dict exists $D $name built]} {
        need catalogue:cell:$name "not built yet" "catalogue cell $name" "built in cells/ and checked"
        lappend tab [format $fmt $name "not built yet" "" "" "" "" "" "" ""]
        continue
    }
    set d [dict get $D $name]
    if {[dict exists $d missing]} {
        lappend errors "$name: no [join [dict get $d missing] {, no }]"
        verdict $name missing [join [dict get $d missing] {, }]
        lappend tab [format $fmt $name "no figures: [join [dict get $d missing] {, }]" "" "" "" "" "" "" ""]
        continue
    }
    set col {}
    # area, to the catalogue's 0.01 um2
    set a [format %.2f [dict get $d area]]
    set ok [expr {$a <= $amax + 1e-9}]
    verdict $name ref $ref
    verdict $name area $a $amax [expr {$ok ? "ok" : "MISS"}]
    if {!$ok} { need target:$name:area "$a um2" "$name area (LEF SIZE)" "at most $amax um2" }
    set ka -
    if {$ref ne "-"} { set ka x[format %.2f [expr {[dict get $d area] / [dict get $d kit_area]}]] }
    lappend col "$a ($amax) [expr {$ok ? "ok" : "MISS"}]" $ka
    # energy-delay against the reference, tt and ss
    foreach c {tt ss} {
        if {$ref eq "-" || $emax eq "-"} { lappend col "-"; continue }
        set r [num [expr {[dict get $d delay_$c] * [dict get $d energy_$c] / ([dict get $d kit_delay_$c] * [dict get $d kit_energy_$c])}]]
        set ok [expr {$r <= $emax}]
        verdict $name edp_$c $r $emax [expr {$ok ? "ok" : "MISS"}]
        if {!$ok} {
            need target:$name:edp_$c "$r x the kit's (ours [dict get $d delay_$c] ps x [dict get $d energy_$c] fJ, [lindex [split $ref +] 0][expr {[string match *+* $ref] ? "+..." : ""}] [dict get $d kit_delay_$c] ps x [dict get $d kit_energy_$c] fJ)" \
                "$name worst delay x energy per toggle (VPWR and input drivers) at $c over $ref's" "at most $emax"
        }
        lappend col "$r [expr {$ok ? "ok" : "MISS"}]"
    }
    # slow over typical
    set r [num [expr {[dict get $d delay_ss] / [dict get $d delay_tt]}]]
    set ok [expr {$r <= $smax}]
    if {!$ok} { need target:$name:sstt "$r (ss [dict get $d delay_ss] ps, tt [dict get $d delay_tt] ps)" "$name worst delay at ss over worst delay at tt" "at most $smax" }
    lappend col "$r [expr {$ok ? "ok" : "MISS"}]"
    # input capacitance: the worst pin
    if {$ref ne "-" && $ratio_max ne ""} {
        set worst 0; set bad 0
        dict for {p v} [dict get $d pincap] {
            set r [num [expr {[lindex $v 0] / [dict get $d kit_pincap]}]]
            if {$r > $worst} { set worst $r }
            if {$r > $ratio_max} {
                incr bad
                need target:$name:pincap:$p "$r x ($p [lindex $v 0] pF, kit [dict get $d kit_pincap] pF)" \
                    "$name input $p capacitance (tt) over $ref's largest input" "at most $ratio_max"
            }
        }
        lappend col "$worst [expr {$bad ? "MISS" : "ok"}]"
    } else { lappend col "-" }
    # max_capacitance of the full-swing outputs
    if {$ref ne "-" && [dict exists $rules maxcap_at_least_kit]} {
        if {[dict get $d dont_use]} {
            lappend col "lab cell"
        } else {
            set low ""; set bad 0
            dict for {o v} [dict get $d maxcap] {
                lassign $v mc kmc sw
                if {$sw ne "full"} continue
                set r [num [expr {$mc / $kmc}]]
                if {$low eq "" || $r < $low} { set low $r }
                if {$mc < $kmc} {
                    incr bad
                    need target:$name:maxcap:$o "$r x ($o $mc pF, kit $kmc pF)" \
                        "$name output $o max_capacitance (tt) over its kit counterpart's" "at least 1"
                }
            }
            lappend col [expr {$low eq "" ? "reduced" : "$low [expr {$bad ? "MISS" : "ok"}]"}]
        }
    } else { lappend col "-" }
    # metal2 and above
    if {[dict exists $rules no_met2_in_cells]} {
        set m [dict get $d met2]
        if {$m ne "-"} { need target:$name:met2 "$m" "$name layers at metal2 and above" "none inside a cell" }
        lappend col [expr {$m eq "-" ? "none ok" : "$m MISS"}]
    } else { lappend col "-" }
    lappend tab [format $fmt $name {*}$col]
}

if {$verdicts ne ""} {
    set fh [open $verdicts w]; puts $fh [join $VERD \n]; close $fh
    exit 0
}
if {$only ne ""} {
    set r [dict exists $req $only]
    puts "$only: [expr {$r ? "required: [dict get $req $only]" : "not required"}]"
    exit $r
}
if {$rowsmode} {
    dict for {id m} $req { lassign $WHAT($id) w t; puts "$id | $w | $t | $m | " }
    exit 0
}

# --- the unmet list against what is required ---
set listed [dict create]
foreach l [split [readfile $unmetfile] \n] {
    if {[regexp {^\s*(#|$)} $l]} continue
    set f [lmap x [split $l |] { string trim $x }]
    set id [lindex $f 0]
    if {[regexp {^(target|catalogue):} $id]} { dict set listed $id [lindex $f 3] }
}
proc first_num {s} { if {[regexp {^x?(-?[0-9.]+)} $s -> n]} { return $n }; return "" }
set bad {}
dict for {id m} $req {
    if {![dict exists $listed $id]} { lappend bad "$id not in tests/unmet.txt (measured: $m)"; continue }
    set lm [dict get $listed $id]
    set a [first_num $m]; set b [first_num $lm]
    if {$a ne "" && $b ne "" && $a != 0} {
        if {abs($b - $a) > 0.02 * abs($a)} { lappend bad "$id: tests/unmet.txt says '$lm', measured now $m" }
    } elseif {[lindex [split $m " "] 0] ne [lindex [split $lm " "] 0] || ($m eq "not built yet") != ($lm eq "not built yet")} {
        lappend bad "$id: tests/unmet.txt says '$lm', measured now $m"
    }
}
dict for {id m} $listed {
    if {![dict exists $req $id]} {
        lappend bad "$id listed in tests/unmet.txt but [expr {[string match catalogue:* $id] ? "built and checked" : "met (or no such target)"}] now: remove the row"
    }
}
set n [llength $clines]
set ncell [llength [lsearch -all -index 0 $clines cell]]
set summary "catalogue: $n lines ($ncell cells), [dict size $req] rows required (missed targets and lines not built), [dict size $listed] listed"
if {$table ne ""} {
    set fh [open $table w]
    puts $fh "targets: every catalogue cell against its kit reference (ok / MISS; rows of tests/unmet.txt)"
    puts $fh [join $tab \n]
    puts $fh $summary
    close $fh
}
foreach e $errors { puts "ERROR $e" }
foreach b $bad { puts "  $b" }
set fail [expr {[llength $errors] || [llength $bad]}]
puts "$summary: [expr {$fail ? "[llength $bad] disagree, [llength $errors] cells without figures FAIL" : "the list holds exactly these, PASS"}]"
exit $fail
