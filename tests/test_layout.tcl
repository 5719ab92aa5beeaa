# OTA layout sign-off (top ota = ota_core + ota_bias + ota_cmfb): reads what
# `make ota-layout-all` (ota/layout.mk) wrote and checks the gates themselves on
# committed report cases just inside and just past each limit.
# A missing or stale product fails: these tests never build and never skip.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota signoff.tcl]

set cases [file join $here cases]
set gds [ilma::root build ota ota.gds]

# a result file of the sign-off, newer than the layout it judges
proc product {rel} {
    set f [ilma::root {*}$rel]
    if {![file exists $f]} { error "missing [file join {*}$rel] (run make ota-layout-all)" }
    if {[file exists $::gds] && [file mtime $f] < [file mtime $::gds]} {
        error "stale [file join {*}$rel]: older than build/ota/ota.gds"
    }
    return [ilma::slurp $f]
}
proc line {text key} {
    if {![regexp -line "^$key (.*)\$" $text -> v]} { error "no '$key' line in:\n$text" }
    return [string trim $v]
}

# ---------------------------------------------------------------- the clean layout
set cells {ota_core ota_bias ota_cmfb}
ilma::test "layout: top ota and its three cells drawn from the size table, Magic DRC clean" {
    ilma::kit
    set t [product {build ota layout.txt}]
    ilma::expect {[line $t fault] eq "none"} "layout.txt is not the clean layout"
    ilma::expect {[line $t magic_drc_count] == 0} "Magic DRC of the top: [line $t magic_drc_count]"
    foreach c [concat ota $::cells] {
        ilma::expect {[file exists [ilma::root build ota $c.mag]]} "no build/ota/$c.mag"
        ilma::expect {[file size [ilma::root build ota $c.gds]] > 0} "empty build/ota/$c.gds"
    }
    foreach c $::cells {
        ilma::expect {[regexp -line "^cell $c area_um .* magic_drc_count 0\$" $t]} "Magic DRC of $c in:\n$t"
    }
}
foreach c [concat ota $cells] {
    set sfx [expr {$c eq "ota" ? "" : "_$c"}]
    ilma::test "layout $c: kit DRC (main + extra rules, no density) counts 0" {
        ilma::kit
        set t [product [list build ota drc$sfx.txt]]
        ilma::expect {[line $t drc_count] == 0} "drc_count [line $t drc_count]:\n$t"
        ilma::expect {[line $t drc] eq "pass" && [line $t cell] eq $c} $t
    }
    ilma::test "layout $c: kit LVS matches with pins and device sizes" {
        ilma::kit
        set t [product [list build ota lvs$sfx.txt]]
        ilma::expect {[line $t lvs] eq "match" && [line $t cell] eq $c} $t
        ilma::expect {![regexp -line {^reason:} $t]} $t
    }
}
# rings per cell: one p+ ring (bars across it count as the same ring) and one n+ ring
# in each cell, three of each in the top, every gate and every PMOS gate inside
foreach {c np nn} {ota 3 3 ota_core 1 1 ota_bias 1 1 ota_cmfb 1 1} {
    ilma::test "layout $c: $np p+ ring(s) and $nn n+ ring(s), closed, contacted, every gate inside" {
        ilma::kit
        set t [product {build ota ring.txt}]
        ilma::expect {[line $t ring] eq "pass" && [line $t ring_$c] eq "pass"} $t
        ilma::expect {[regexp -line "^check $c: p\\+ rings $np: (\\d+) of (\\d+) gates inside a ring\$" $t -> a b] && $a == $b && $a > 0} $t
        ilma::expect {[regexp -line "^check $c: n\\+ rings $nn: (\\d+) of (\\d+) gates inside a ring\$" $t -> a b] && $a == $b && $a > 0} $t
        ilma::expect {[regexp -all -line "^check $c: \[pn\]\\+ ring \\d+: closed loop .*contacts, metal1 closed" $t] == $np + $nn} $t
        ilma::expect {![regexp -line "^check $c: .*(open|outside|no contacts|guards no)" $t]} $t
    }
}
ilma::test "layout: ring check fails a ring opened by 5 nm and a gate 5 nm outside, passes 5 nm inside" {
    ilma::kit
    set t [product {build ota ring.txt}]
    ilma::expect {[line $t selftest] eq "pass"} $t
    foreach want {"transistor 5 nm inside the hole: ring_check pass"
                  "opened by one 5 nm step: ring_check fail"
                  "transistor 5 nm outside the ring: ring_check fail"
                  "two closed rings, a transistor in each: ring_check pass"
                  "the second opened by one 5 nm step: ring_check fail"
                  "a ring with a bar across, a transistor in each hole: ring_check pass"
                  "n-well with its n\\+ ring around the PMOS: ring_check pass"
                  "n-well without an n\\+ ring around the PMOS: ring_check fail"} {
        ilma::expect {[regexp -line "^selftest: PASS selftest .*$want" $t]} "no case '$want' in:\n$t"
    }
}
ilma::test "layout: RC extraction of the top gives subckt ota in the schematic's pin order, with cmfb, and simulates" {
    ilma::kit
    set t [product {build ota pex.txt}]
    ilma::expect {[line $t pex] eq "pass" && [line $t pex_op] eq "ok" && [line $t net_cmfb] eq "yes"} $t
    set net [ilma::slurp [ilma::root build ota ota_pex.spice]]
    set want [join $::sign::pins]
    set ref [ilma::root build ota ota_lvs.spice]
    if {[file exists $ref] && [sign::subckt_pins [ilma::slurp $ref] ota] ne ""} {
        set want [sign::subckt_pins [ilma::slurp $ref] ota]
    }
    set got [sign::subckt_pins $net ota]
    ilma::expect {$got eq $want} "pins '$got' vs '$want'"
    # the devices, parasitics and the internal net cmfb in the top subckt itself
    ilma::expect {[regexp {(?w)^\.subckt ota .*?^\.ends} $net body]} "no subckt ota"
    ilma::expect {[regexp -all -line {^R} $body] > 0 && [regexp -all -line {^C} $body] > 0} "no R or C in subckt ota"
    ilma::expect {[regexp -all -line {^X\S*\s.*sg13_hv_pmos} $body] > 0 && [regexp -all -line {^X\S*\s.*sg13_hv_nmos} $body] > 0} "no transistors"
    set ncap 0
    foreach r [ota::sizes] { if {[dict get $r model] eq "cap_cmim"} { incr ncap } }
    set got [regexp -all -line {^X\S*\s.*cap_cmim} $body]
    ilma::expect {$ncap > 0 && $got == $ncap} "$got cap_cmim calls in subckt ota, the table has $ncap"
    ilma::expect {[regexp {[ \n]cmfb[ \n]} $body]} "no net cmfb in subckt ota"
}
ilma::test "layout: picture under 300 kB" {
    ilma::kit
    set png [ilma::root ota ota_layout.png]
    ilma::expect {[file exists $png]} "no ota/ota_layout.png"
    ilma::expect {[file size $png] > 1000 && [file size $png] < 300000} "size [file size $png]"
}

# ---------------------------------------------------------------- planted faults
foreach {kind gate} {spacing drc missize lvs open lvs short lvs cmfb_open lvs} {
    ilma::test "layout fault $kind: caught by $gate" {
        ilma::kit
        set f [ilma::root build faults $kind.txt]
        if {![file exists $f]} { error "missing build/faults/$kind.txt (run make ota-faults)" }
        set t [ilma::slurp $f]
        ilma::expect {[line $t fault] eq $kind && [line $t gate] eq $gate} $t
        ilma::expect {[line $t caught] eq "yes"} $t
        switch $kind {
            spacing { ilma::expect {[line $t drc_count] > 0} $t }
            missize {
                ilma::expect {[line $t lvs] eq "mismatch"} $t
                ilma::expect {[regexp -line {^lvs_reason: device \S+: property mismatch, W} $t]} "not a property error:\n$t"
            }
            cmfb_open {
                ilma::expect {[line $t lvs] eq "mismatch"} $t
                ilma::expect {[regexp -line {^planted cmfb track cut between ota_cmfb and ota_core} $t]} $t
                ilma::expect {[regexp -line {^lvs_reason: .*cmfb} $t]} "no reason names cmfb:\n$t"
            }
            default { ilma::expect {[line $t lvs] eq "mismatch"} $t }
        }
        # the fault went to its own folder: the clean layout stayed clean
        set clean [product {build ota drc.txt}]
        ilma::expect {[line $clean drc_count] == 0} "clean layout touched"
    }
}

# ---------------------------------------------------------------- the gates themselves
ilma::test "DRC gate: a report with 0 items passes" {
    ilma::expect {[sign::drc_verdict [file join $cases layout_drc_0.lyrdb.xml]] eq "pass"} "0 items"
}
ilma::test "DRC gate: a report with 1 item (Metal2 gap 5 nm under M2.b) fails" {
    set r [sign::drc_read [file join $cases layout_drc_1.lyrdb.xml]]
    ilma::expect {[dict get $r count] == 1 && [dict get $r rules] eq {M2.b 1}} $r
    ilma::expect {[sign::drc_verdict [file join $cases layout_drc_1.lyrdb.xml]] eq "fail"} "1 item"
}
# the LVS reader: {case log database verdict reason-glob}; run_lvs.py exits 0 whatever
# it finds, so the reader alone decides
foreach {name log db want why} {
    "all pairs matched and log PASS is a match" pass match match ""
    "one device 10 nm narrow is a property mismatch" fail property mismatch
        "device XCMFB.MN1: property mismatch, W layout 0.29 schematic 0.3*"
    "an error the comparer logged under matched pairs is a mismatch" fail port mismatch "error: Net * is not matching any net from reference netlist"
    "a FAIL outcome wins over a clean-looking database (run_lvs.py exits 0)" fail match mismatch ""
    "a property mismatch fails even with a PASS log" pass property mismatch ""
} {
    ilma::test "LVS reader: $name" {
        set r [sign::lvs_read [file join $cases layout_lvs_$log.log.txt] [file join $cases layout_lvs_$db.lvsdb.txt]]
        ilma::expect {[dict get $r status] eq $want} $r
        if {$why ne ""} { ilma::expect {[lsearch -glob [dict get $r reasons] $why] >= 0} $r }
    }
}
# each database case says on its own lines which command wrote it from which kit LVS
# database (tests/lvsdb_cut.tcl, make lvs-cases); that command, run again on this
# build's databases, writes the same file
ilma::test "LVS reader cases: each is what the command it names writes from this build's LVS databases" {
    foreach c {match port property} {
        set f [file join $cases layout_lvs_$c.lvsdb.txt]
        set t [ilma::slurp $f]
        ilma::expect {[regexp -line {^#   tclsh tests/lvsdb_cut.tcl (.*) (\S+)$} $t -> args dest]} "$f names no command"
        ilma::expect {$dest eq "tests/cases/layout_lvs_$c.lvsdb.txt"} "$f names $dest as its output"
        foreach w $args {
            if {[string match build/* $w]} { ilma::expect {[file exists [ilma::root $w]]} "missing [ilma::root $w] (make build/ota/lvs.txt build/faults/open.txt)" }
        }
        set out [file join [ilma::root build run] lvsdb_cut_test $c.txt]
        file mkdir [file dirname $out]
        exec tclsh [ilma::root tests lvsdb_cut.tcl] {*}[lmap w $args {expr {[string match build/* $w] ? [ilma::root $w] : $w}}] $out
        # the same but for the output's name in the command line
        set a [string map [list " build/run/lvsdb_cut_test/$c.txt\n" " $dest\n"] [ilma::slurp $out]]
        ilma::expect {$a eq $t} "$f differs from what its command writes now (make lvs-cases)"
    }
}
ilma::test "LVS reader: no database is a mismatch" {
    set r [sign::lvs_read [file join $cases layout_lvs_pass.log.txt] [file join $cases no_such.lvsdb]]
    ilma::expect {[dict get $r status] eq "mismatch"} $r
}

ilma::test "PEX pin order: an extracted pin order unlike the schematic's is reordered in place" {
    set w [sign::pex_wrap ".subckt ota vdd vss\n+ inp\nR1 vdd vss 1\n.ends\n" "vdd vss inp" "inp vdd vss"]
    ilma::expect {[regexp -line {^\.subckt ota inp vdd vss$} $w]} $w
    ilma::expect {![regexp -line {^\+} $w]} "the old continuation line stayed: $w"
    ilma::expect {[regexp -line {^R1 vdd vss 1$} $w] && [regexp -line {^\.ends$} $w]} $w
    ilma::expect {[sign::subckt_pins ".subckt ota vdd vss\n+ inp inn\nR1 a b 1\n" ota] eq "vdd vss inp inn"} "continuation lines"
    ilma::expect {[catch {sign::pex_wrap "" "vdd vss" "vdd inp"}]} "a missing pin must stop the reordering"
}
ilma::test "LVS reference from the table: four subckts, pins in the schematic's order, C cards for the MIM caps" {
    set t [sign::cdl [ilma::root ota ota_sizes.csv]]
    foreach c {ota_core ota_bias ota_cmfb ota} {
        ilma::expect {[sign::subckt_pins $t $c] eq [join [dict get $lay::cellpins $c]]} "$c pins in:\n$t"
    }
    set body [sign::subckt $t ota]
    foreach c {ota_core ota_bias ota_cmfb} {
        ilma::expect {[regexp -line "^X$c .* $c\$" $body]} "the top does not call $c:\n$body"
    }
    foreach r [ota::sizes] {
        dict with r {
            if {$model eq "cap_cmim"} {
                ilma::expect {[regexp -line "^C$dev $d $s cap_cmim W=${w}u L=${l}u\$" [sign::subckt $t $cell]]} "$dev in:\n$t"
            } else {
                ilma::expect {[regexp -line "^M$dev $d $g $s $b $model W=${w}u L=${l}u ng=$nf " [sign::subckt $t $cell]]} "$dev in:\n$t"
            }
        }
    }
    ilma::expect {[catch {sign::subckt $t nosuchcell}]} "a missing subckt must be refused"
}

# ---------------------------------------------------------------- one item fails alone
# The gate over the top and its cells (make's ota-drc, ota-lvs, ota-ring, ota-pex): the
# real result files copied, then one file of one cell spoiled on one term: that file
# alone is named, and the untouched copies pass. Each term of each verdict in turn.
proc planted {step files spoil} {
    set d [ilma::root build run layout_gate_test $step]
    file delete -force $d; file mkdir $d
    set out {}
    foreach f $files {
        set src [ilma::root build ota $f]
        if {![file exists $src]} { error "missing build/ota/$f (run make ota-layout-all)" }
        set t [ilma::slurp $src]
        if {[dict exists $spoil $f]} { set t [apply [list t [dict get $spoil $f]] $t] }
        ilma::write [file join $d $f] $t
        lappend out [file join $d $f]
    }
    return $out
}
set drcs {drc.txt drc_ota_core.txt drc_ota_bias.txt drc_ota_cmfb.txt}
set lvss {lvs.txt lvs_ota_core.txt lvs_ota_bias.txt lvs_ota_cmfb.txt}
ilma::test "sign-off gate: the real results copied pass (DRC, LVS, rings, extraction)" {
    ilma::kit
    foreach {step files} [list drc $::drcs lvs $::lvss ring ring.txt pex pex.txt] {
        set bad [sign::verdicts [planted $step $files {}]]
        ilma::expect {![llength $bad]} "$step: $bad"
    }
}
foreach {name step spoilfile spoil} {
    "one DRC item in ota_cmfb only"            drc drc_ota_cmfb.txt {regsub -line {^drc_count 0$} [regsub -line {^drc pass$} $t "drc fail"] "drc_count 1\nrule M2.b 1"}
    "a DRC count of 0 whose deck failed"       drc drc_ota_core.txt {regsub -line {^drc pass$} $t "drc fail\nreason: run_drc.py exit 1 with an empty report"}
    "a port mismatch in ota_bias's LVS only"   lvs lvs_ota_bias.txt {
        set r [sign::lvs_read [ilma::root tests cases layout_lvs_fail.log.txt] [ilma::root tests cases layout_lvs_port.lvsdb.txt]]
        set x "lvs [dict get $r status]\ncell ota_bias\n"
        foreach w [dict get $r reasons] { append x "reason: $w\n" }
        set x}
    "an LVS match with a reason line (top only)" lvs lvs.txt {append t "reason: warning: net vdd matched by name only\n"}
    "one ring open in ota_core only"           ring ring.txt {regsub -line {^(check ota_core: p\+ ring 1: )closed loop} $t {\1open at (10.000,-5.000)}}
    "ota_bias's ring failed, the summary pass" ring ring.txt {regsub -line {^ring_ota_bias pass$} $t "ring_ota_bias fail"}
    "the ring check's self test failed alone"  ring ring.txt {regsub -line {^selftest pass$} $t "selftest fail"}
    "an extraction without its operating point" pex pex.txt {regsub -line {^pex_op ok$} $t "pex_op fail"}
} {
    ilma::test "sign-off gate: $name fails, naming that file alone" {
        ilma::kit
        set files [dict get [list drc $::drcs lvs $::lvss ring ring.txt pex pex.txt] $step]
        set bad [sign::verdicts [planted $step $files [list $spoilfile $spoil]]]
        ilma::expect {[llength $bad] == 1 && [string match "*/$spoilfile: *" [lindex $bad 0]]} "gate said: $bad"
    }
}

# ---------------------------------------------------------------- unknown kit
ilma::test "layout: sign-off under an unknown kit stops with nokit, exit 2, one line" {
    ilma::kit
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set err [ilma::root build run first_hour_layout signoff_nokit.err]
    file mkdir [file dirname $err]
    set rc [catch {exec tclsh [ilma::root ota signoff.tcl] ring 2> $err} out opts]
    set ::env(PDK) $saved
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set said [string trimright [ilma::slurp $err] \n]
    ilma::expect {$code == 2} "exit code $code: $said"
    ilma::expect {[regexp {^nokit: PDK=nokit is not a kit[^\n]*$} $said]} "sign-off said: [string range $said 0 300]"
}
