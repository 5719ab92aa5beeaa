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
    # the design's layout: no planted fault drawn (those live in their copies, build/plant)
    ilma::expect {![regexp -line {^fault } $t]} "layout.txt names a planted fault:\n$t"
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
    ilma::test "layout $c: kit DRC (main + extra + antenna rules, no density) counts 0" {
        ilma::kit
        set t [product [list build ota drc$sfx.txt]]
        ilma::expect {[line $t drc_count] == 0} "drc_count [line $t drc_count]:\n$t"
        ilma::expect {[line $t drc] eq "pass" && [line $t cell] eq $c} $t
        # every deck of the kit but density ran: the brief leaves out density alone
        ilma::expect {[line $t decks] eq "main antenna sg13g2_maximal" && [line $t decks_off] eq "density"} $t
        ilma::expect {[sign::why_fails [ilma::root build ota drc$sfx.txt]] eq ""} $t
    }
    ilma::test "layout $c: kit LVS matches with pins and device sizes, ports in the symbols' order" {
        ilma::kit
        set t [product [list build ota lvs$sfx.txt]]
        ilma::expect {[line $t lvs] eq "match" && [line $t cell] eq $c} $t
        ilma::expect {[line $t ports] eq "agree with the symbols' pin order"} $t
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
# ---------------------------------------------------------------- the extraction's capacitance
# The estimate's own check: hand figures from the kit's coefficients on small layouts.
ilma::test "extraction: the capacitance estimate (ota/pex_cap.py) gives the hand figures on small layouts" {
    set kit [ilma::kit]
    set log [ilma::root build run pex_cap_selftest selftest.log]
    file mkdir [file dirname $log]
    set rc [sign::run $log [sign::python] [ilma::root ota pex_cap.py] --selftest \
        --tech [file join $kit libs.tech magic ihp-sg13g2-extract.tech]]
    set t [ilma::slurp $log]
    ilma::expect {$rc == 0 && [regexp -line {^selftest pass$} $t]} $t
    ilma::expect {[regexp -all -line {^PASS selftest } $t] >= 9 && ![regexp -line {^FAIL} $t]} $t
}
ilma::test "extraction: each capacitance of Magic's extraction once in the netlist, the total held against the layout's estimate" {
    ilma::kit
    set t [product {build ota pex.txt}]
    ilma::expect {[line $t caps] eq "pass"} $t
    set net [ilma::slurp [ilma::root build ota ota_pex.spice]]
    regexp {(?w)^\.subckt ota .*?^\.ends} $net body
    # no copy of a coupling on extresist's resistor nodes
    ilma::expect {![regexp -line {^C\S*\s+(\S+\.[tn][0-9]+\s|\S+\s+\S+\.[tn][0-9]+\s)} $body]} "a C card on an extresist node"
    # the netlist's C cards sum to the capacitance of Magic's own extraction file: each
    # node's capacitance to the substrate and each coupling, once
    set ext [ilma::root build run layout_pex ota_flat.ext]
    ilma::expect {[file exists $ext] && [file mtime $ext] >= [file mtime $::gds]} "no current $ext"
    set aF 0.0
    foreach line [split [ilma::slurp $ext] \n] {
        if {[regexp {^node "[^"]*" \S+ (\S+) } $line -> c] || [regexp {^cap "[^"]*" "[^"]*" (\S+)} $line -> c]} {
            set aF [expr {$aF + $c}]
        }
    }
    set s [sign::cap_sums $net]
    ilma::near [dict get $s total] [expr {$aF / 1000.0}] 0.001 "C cards (fF) against the .ext's capacitance"
    ilma::expect {[regexp -line {^caps_total extracted (\S+) estimate (\S+) ratio} $t -> x e] && abs($x - [dict get $s total]) < 0.01} $t
}

# The gate's arithmetic on a small estimate and netlists made here: nets a (20 fF), b (10),
# ota_core.f1 (10, a cell's net) and the substrate vss (26.25), 33.75 fF in all. The
# netlist as drawn: a 16, b 9, ota_core.f1 8, vss 21, 27 fF in all (0.8 .. 0.9 each).
proc capcase {{abvss 5} {avss 10} {extra {}}} {
    set est [dict create total 33.75 substrate vss \
        nets {vss 26.25 a 20 b 10 ota_core.f1 10} \
        aliases {vss vss ota_core.vss vss a a b b ota_core.f1 ota_core.f1}]
    set n ".subckt ota a b vss\nC1 a vss ${avss}f\nC2 b.t3 vss ${abvss}f\nC3 a b.n1 4f\nC4 ota_core_0.f1.t2 vss 6e-15\nC5 ota_core_0.f1 a 0.002p\n"
    foreach c $extra { append n "$c\n" }
    append n "Xm a b vss vss sg13_hv_nmos w=1u l=1u\n.ends ota\n"
    return [sign::cap_compare $n $est]
}
proc capwhy {lines} { lmap l $lines { if {![string match "reason: *" $l]} continue; set l } }
ilma::test "extraction gate: sums per net, a coupling on both nets, extresist nodes and cell nets by name" {
    set l [capcase]
    ilma::expect {[lindex $l 0] eq "caps pass"} [join $l \n]
    foreach {nm x} {a 16 b 9 ota_core.f1 8 vss 21} {
        ilma::expect {[regexp -line "^caps_net $nm extracted (\\S+) " [join $l \n] -> v] && abs($v - $x) < 1e-9} "$nm: [join $l \n]"
    }
    ilma::expect {[regexp -line {^caps_total extracted (\S+) } [join $l \n] -> v] && abs($v - 27) < 1e-9} [join $l \n]
    # a cell's own net named like an extresist node stays itself
    set s [sign::cap_sums ".subckt ota a\nC1 ota_bias_0.n1 vss 1f\nC2 ota_bias_0.n1.t4 a 2f\n.ends\n" {ota_bias.n1 ota_bias.n1 vss vss a a}]
    ilma::expect {[dict get $s nets] eq {ota_bias.n1 3.0 vss 1.0 a 2.0}} [dict get $s nets]
    ilma::expect {[sign::cap_fF 0.17p] == 170 && [sign::cap_fF 2e-15] == 2 && [sign::cap_fF 0] == 0 && [sign::cap_fF 3.1F] == 3.1} "SPICE values"
    ilma::expect {[catch {sign::cap_fF 3x}]} "a value that is no capacitance must be refused"
}
# b alone moved by its substrate card (vss moves with it but stays inside): 6 fF is 0.6,
# 14 fF is 1.4 of b's estimate; the total stays inside at both
foreach {name abvss want} {
    "b just inside its lower limit (ratio 0.601) passes"  2.01  pass
    "b just past its lower limit (ratio 0.599) fails"     1.99  fail
    "b just inside its upper limit (ratio 1.399) passes"  9.99  pass
    "b just past its upper limit (ratio 1.401) fails"     10.01 fail
} {
    ilma::test "extraction gate: one net alone, $name" {
        set l [capcase $abvss]
        ilma::expect {[lindex $l 0] eq "caps $want"} [join $l \n]
        set why [capwhy $l]
        if {$want eq "fail"} {
            ilma::expect {[llength $why] == 1 && [string match "reason: caps b: ratio *" [lindex $why 0]]} [join $l \n]
        } else {
            ilma::expect {![llength $why]} [join $l \n]
        }
    }
}
# the total alone: down by a's substrate card (a and vss stay over 0.6), up by a card
# between two nets Magic left unnamed (they count in the total only)
foreach {name avss extra want} {
    "just inside its lower limit (0.701) passes"  6.66 {}                              pass
    "just past its lower limit (0.699) fails"     6.59 {}                              fail
    "just inside its upper limit (0.999) passes"  10   {{C9 a_1_1# a_2_2# 6.71f}}      pass
    "just past its upper limit (1.001) fails"     10   {{C9 a_1_1# a_2_2# 6.79f}}      fail
} {
    ilma::test "extraction gate: the total alone, $name" {
        set l [capcase 5 $avss $extra]
        ilma::expect {[lindex $l 0] eq "caps $want"} [join $l \n]
        set why [capwhy $l]
        if {$want eq "fail"} {
            ilma::expect {[llength $why] == 1 && [string match "reason: caps total: ratio *" [lindex $why 0]]} [join $l \n]
        } else {
            ilma::expect {![llength $why]} [join $l \n]
        }
    }
}
ilma::test "extraction gate: a netlist with no C card fails, every net and the total named" {
    set est [dict create total 33.75 substrate vss nets {vss 26.25 a 20 b 10} aliases {vss vss a a b b}]
    set l [sign::cap_compare ".subckt ota a b vss\nR1 a a.n1 10\nXm a b vss vss sg13_hv_nmos w=1u l=1u\n.ends ota\n" $est]
    set why [capwhy $l]
    ilma::expect {[lindex $l 0] eq "caps fail" && [lsearch $why "reason: caps no C card in subckt ota"] >= 0} [join $l \n]
    foreach w {total vss a b} { ilma::expect {[lsearch -glob $why "reason: caps $w: ratio 0.000 under *"] >= 0} "$w: [join $l \n]" }
}
ilma::test "extraction gate: a net the layout has and the extraction lacks fails; so does one the layout lacks" {
    set l [capcase 5 10 {{C8 a zz 0.5f}}]
    ilma::expect {[lindex $l 0] eq "caps fail" && [lsearch -glob [capwhy $l] "reason: caps zz: a net of the extraction*"] >= 0} [join $l \n]
    set est [dict create total 33.75 substrate vss nets {vss 26.25 a 20 b 10 c 3} aliases {vss vss a a b b c c}]
    set l [sign::cap_compare ".subckt ota a b vss\nC1 a vss 16f\nC2 b vss 9f\n.ends ota\n" $est]
    ilma::expect {[lsearch -glob [capwhy $l] "reason: caps c: ratio 0.000 under 0.6*"] >= 0} [join $l \n]
}

# The gate on the sign-off's result file reads the figures again against its own limits:
# one net's or the total's extracted figure set just inside or just past a limit in a
# copy of the real pex.txt, the file's own verdict lines left as they were.
foreach {kind side} {net lo net hi total lo total hi} {
    foreach {off want} {0.001 pass -0.001 fail} {
        set at [expr {$side eq "lo" ? "lower" : "upper"}]
        ilma::test "extraction gate on pex.txt: the [expr {$kind eq "net" ? "smallest net's" : "total"}] ratio 0.001 [expr {$want eq "pass" ? "inside" : "past"}] its $at limit [expr {$want eq "pass" ? "passes" : "fails"}]" {
            ilma::kit
            set t [product {build ota pex.txt}]
            lassign [dict get $::sign::cap_limits $kind] lo hi
            set r [expr {$side eq "lo" ? $lo + $off : $hi - $off}]
            # the last caps_net line is the smallest net's
            set pat [expr {$kind eq "net" ? {^caps_net (\S+) extracted \S+ estimate (\S+) ratio \S+$} : {^caps_total() extracted \S+ estimate (\S+) ratio \S+$}}]
            set hits [regexp -all -line -inline $pat $t]
            lassign [lrange $hits end-2 end] whole nm e
            set new [regsub {extracted \S+} $whole [format "extracted %.6f" [expr {$r * $e}]]]
            set i [string last $whole $t]
            set t2 [string replace $t $i [expr {$i + [string length $whole] - 1}] $new]
            set d [ilma::root build run layout_gate_test caps_$kind$side$want]
            file delete -force $d
            set f [ilma::write [file join $d pex.txt] $t2]
            set w [sign::why_fails $f]
            if {$want eq "pass"} {
                ilma::expect {$w eq ""} "$new: $w"
            } else {
                ilma::expect {[string match "caps [expr {$kind eq "net" ? $nm : "total"}]: ratio *" $w]} "$new: $w"
            }
        }
    }
}

# The case c-pex-caps (../shared/cases/c-pex-caps): the flow's extraction with one
# change, `ext2spice cthresh 5` for `ext2spice cthresh 0` (every capacitor under 5 fF
# left out), on a copy of ota/ota_pex.tcl in a run folder of its own, through the
# sign-off's own pex step. And the flow's extraction as it stood before extresist's double
# count was mended (the copy without pex_rnode_caps_off). About 3 s of one core each.
proc pex_case {name from to} {
    set run [ilma::root build run pex_case_$name]
    file delete -force $run
    file mkdir $run
    set src [ilma::slurp [ilma::root ota ota_pex.tcl]]
    set n [regsub -all -line $from $src $to copy]
    if {$n != 1} { error "ota/ota_pex.tcl: $n lines match '$from', not one" }
    set script [ilma::write [file join $run ota_pex.tcl] $copy]
    sign::pex -script $script -out [file join $run ota_pex.spice] -result [file join $run pex.txt] \
        -log [file join $run magic.log] -env [list ILMA_RUN [file join $run work] TCLLIBPATH [ilma::root tcl]] \
        -estimate [ilma::root build ota pex_cap.txt] -gds "" -oprun pex_case_${name}_op
    return [file join $run pex.txt]
}
ilma::test "extraction case c-pex-caps: cthresh 5 on a copy of ota_pex.tcl fails the sign-off's pex gate, the flow's own extraction passes it" {
    ilma::kit
    product {build ota pex_cap.txt}
    ilma::expect {[sign::why_fails [ilma::root build ota pex.txt]] eq ""} "the flow's own: [sign::why_fails [ilma::root build ota pex.txt]]"
    set f [pex_case cthresh5 {^(\s*ext2spice cthresh) 0$} {\1 5}]
    set t [ilma::slurp $f]
    set own [sign::cap_sums [ilma::slurp [ilma::root build ota ota_pex.spice]]]
    regexp -line {^caps_cards (\S+)$} $t -> nc
    ilma::expect {[info exists nc] && $nc > 0 && $nc < [dict get $own cards] / 2} "capacitors kept: [expr {[info exists nc] ? $nc : "?"}] of [dict get $own cards]"
    set w [sign::why_fails $f]
    ilma::expect {[string match "*caps *: ratio * under *" $w]} "the gate said: '$w'"
    ilma::expect {[line $t pex] eq "fail" && [line $t caps] eq "fail" && [line $t pex_op] eq "ok"} $t
}
ilma::test "extraction case: the extraction with extresist's copies of every coupling (before the mend) fails the sign-off's pex gate" {
    ilma::kit
    product {build ota pex_cap.txt}
    set f [pex_case rnodecaps {^\s*pex_rnode_caps_off ota_flat.res.ext$} {}]
    set t [ilma::slurp $f]
    set w [sign::why_fails $f]
    ilma::expect {[string match "*caps *: ratio * over *" $w]} "the gate said: '$w'"
    ilma::expect {[regexp -line {^caps_total extracted \S+ estimate \S+ ratio (\S+)$} $t -> r] && $r > 1.5} $t
}
# The case c-env-layout (../shared/cases/c-env-layout): ILMA_LAYOUT, which ota_pex.tcl
# once took as the folder to extract, naming another layout, the missize fault's (M1
# drawn at 0.8 W a finger; build/plant/missize, which make ota-faults builds). In a copy
# of the sources holding the flow's layout: the sign-off's extraction with that setting
# is still of the flow's layout, and the ac record on it prints as the flow's own. The
# other layout put in the copy's build/ota and extracted there prints apart; with the
# flow's layout put back and no new extraction, a record made on it still prints as the
# other's (the print is of the layout its extraction read) and no bench runs on it. About
# 15 s of one core.
proc widths {spice} {
    lsort [regexp -all -inline {\mw=[0-9.]+u} [join [regexp -all -line -inline {^X\S*\s.*sg13_hv_[np]mos.*$} [ilma::slurp $spice]] \n]]]
}
proc copy_layout {from to} {
    file mkdir $to
    foreach f [glob -nocomplain -directory $to *.mag] { file delete $f }
    foreach f [concat [glob -directory $from *.mag] [list [file join $from ota.gds]]] { file copy -force $f $to }
}
proc tree_print {tree} {
    string trim [exec env ILMA_DECK_ONLY=1 tclsh [file join $tree ota ota_bench.tcl] ac tt pex 2>@1]
}
ilma::test "c-env-layout: ILMA_LAYOUT naming another layout changes no extraction; a record on another layout's extraction prints apart" {
    ilma::kit
    product {build ota pex.txt}
    set other [ilma::root build plant missize build ota]
    if {![file exists [file join $other ota.mag]]} { error "missing build/plant/missize/build/ota/ota.mag (run make ota-faults)" }
    set own [ilma::root build ota]
    set tree [ilma::plant::copy test_env_layout]
    set lay [file join $tree build ota]
    copy_layout $own $lay
    file copy -force [file join $own ota_lvs.spice] $lay
    set pex [file join $lay ota_pex.spice]
    set flow_w [widths [file join $own ota_pex.spice]]
    set flow_print [tree_print [ilma::root]]
    # the setting names the other layout: the extraction is the flow's all the same
    exec env ILMA_LAYOUT=$other tclsh [file join $tree ota signoff.tcl] pex >@ stdout 2>@ stderr
    set t [ilma::slurp [file join $lay pex.txt]]
    ilma::expect {[sign::why_fails [file join $lay pex.txt]] eq ""} "with ILMA_LAYOUT: [sign::why_fails [file join $lay pex.txt]]"
    ilma::expect {[widths $pex] eq $flow_w} "with ILMA_LAYOUT the extraction's widths are not the flow's"
    ilma::expect {[line $t layout_read] eq [ota::drawn_mag]} $t
    set p1 [tree_print $tree]
    ilma::expect {$p1 eq $flow_print} "with ILMA_LAYOUT the ac record prints $p1, the flow's $flow_print"
    # the other layout drawn in the copy's place: its own extraction, its own print
    copy_layout $other $lay
    exec tclsh [file join $tree ota signoff.tcl] pex >@ stdout 2>@ stderr
    set w2 [widths $pex]
    ilma::expect {$w2 ne $flow_w && "w=3.72u" in $w2 && "w=3.72u" ni $flow_w} "the other layout's extraction: [lsort -unique $w2]"
    set p2 [tree_print $tree]
    ilma::expect {$p2 ne $flow_print} "the other layout's ac record prints as the flow's ($p2)"
    # the flow's layout back, the other's extraction left: no bench runs on it, and a
    # record made on it before still prints as the other's
    copy_layout $own $lay
    set d [glob -type d [file join $tree build run deck_*ac_tt_pex]]
    set p3 [ilma::deck_print $d [ota::pex_print_files $d [ilma::slurp [file join $d deck.cir]] [ilma::slurp $pex] [ota::hold_of ac]] $tree]
    ilma::expect {$p3 eq $p2} "the other layout's ac deck prints $p3 over the flow's .mag files, $p2 before"
    set rc [catch {tree_print $tree} msg]
    ilma::expect {$rc && [string match "*extracted from another layout than the one in build/ota*" $msg] && [llength [split [string trim $msg] \n]] <= 2} "a bench on the other layout's extraction: $msg"
}
ilma::test "extraction case: a copy of ota_pex.tcl that reads another layout folder fails the sign-off's pex gate" {
    ilma::kit
    product {build ota pex_cap.txt}
    set other [ilma::root build plant missize build ota]
    if {![file exists [file join $other ota.mag]]} { error "missing build/plant/missize/build/ota/ota.mag (run make ota-faults)" }
    set f [pex_case otherlayout {^(\s*set lay) \[ilma::root build ota\]$} "\\1 {$other}"]
    set t [ilma::slurp $f]
    set w [sign::why_fails $f]
    ilma::expect {[line $t pex] eq "fail" && [string match "*another layout*" $w]} "the gate said: '$w'"
    ilma::expect {[line $t layout_read] ne [line $t layout_drawn]} $t
}
# ota_pex.tcl's two settings name where its scratch files and netlist go, never what it
# extracts; a scratch folder it would empty, or a netlist it would write, outside build/run
# and build/ (a source, the layout folder, the repository) is refused before anything.
ilma::test "extraction: a scratch folder outside build/run or a netlist outside build/ is refused, one line, nothing touched" {
    ilma::kit
    set d [ilma::rundir pex_env_test]
    set keep [ilma::write [file join [ilma::root build] pex_env_keep ota.mag] "magic\n"]
    foreach {k v} [list ILMA_RUN [file dirname $keep] ILMA_RUN [ilma::root build ota] ILMA_RUN [ilma::root] ILMA_PEX [ilma::root ota ota.sch]] {
        set before [file mtime [ilma::root ota ota.sch]]
        set code [sign::magic [ilma::root ota ota_pex.tcl] [file join $d magic.log] [list $k $v]]
        set log [ilma::slurp [file join $d magic.log]]
        ilma::expect {$code == 1 && [regexp -line "^ota_pex.tcl: $k=\\S+: the (scratch folder|netlist) must" $log]} "$k=$v: exit $code, log: [string range $log end-400 end]"
        ilma::expect {[file exists $keep] && [file exists [ilma::root build ota ota.mag]] && [file mtime [ilma::root ota ota.sch]] == $before} "$k=$v touched a file"
    }
    file delete -force [file dirname $keep]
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
                ilma::expect {[string match "cmfb track cut between ota_cmfb and ota_core*" [dict get [ilma::results $f] drawn]]} $t
                ilma::expect {[regexp -line {^lvs_reason: .*cmfb} $t]} "no reason names cmfb:\n$t"
            }
            default { ilma::expect {[line $t lvs] eq "mismatch"} $t }
        }
        # planted by its patch on a copy of the sources, whose own flow drew and checked
        # it: the clean layout stayed clean
        ilma::expect {[string match "*/build/plant/$kind" [line $t tree]] && [file exists [line $t tree]/PLANTED.txt]} "not a planted copy: $t"
        set clean [product {build ota drc.txt}]
        ilma::expect {[line $clean drc_count] == 0} "clean layout touched"
        ilma::expect {![regexp -line {^fault } [product {build ota layout.txt}]]} "the product's layout report names a fault"
    }
}

# ---------------------------------------------------------------- the gates themselves
ilma::test "DRC gate: a report with 0 items passes" {
    ilma::expect {[sign::drc_verdict [file join $cases layout_drc_0.lyrdb.xml]] eq "pass"} "0 items"
}
ilma::test "DRC gate: a report with 1 item (the spacing fault's Metal2 gap under M2.b) fails" {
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
ilma::test "DRC reader cases: each is what the command it names writes from this build's DRC reports" {
    foreach c {0 1} {
        set f [file join $cases layout_drc_$c.lyrdb.xml]
        set t [ilma::slurp $f]
        ilma::expect {[regexp -line {^       \$PYTHON_EXE tests/lyrdb_cut.py --categories (\S+) --about '([^']*)' (\S+) (\S+) -->$} $t -> cats about src dest]} "$f names no command"
        ilma::expect {$dest eq "tests/cases/layout_drc_$c.lyrdb.xml"} "$f names $dest as its output"
        ilma::expect {[file exists [ilma::root $src]]} "missing [ilma::root $src] (make build/ota/drc.txt build/faults/spacing.txt)"
        set out [file join [ilma::root build run] lyrdb_cut_test $c.xml]
        file mkdir [file dirname $out]
        exec [sign::python] [ilma::root tests lyrdb_cut.py] --categories $cats --about $about \
            --src-name $src --out-name $dest [ilma::root $src] $out
        ilma::expect {[ilma::slurp $out] eq $t} "$f differs from what its command writes now (make drc-cases)"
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
    "the antenna deck not run in ota_core's DRC only" drc drc_ota_core.txt {regsub -line {^decks main antenna } $t "decks main "}
    "the extra rules not run in the top's DRC only"   drc drc.txt {regsub -line {^(decks .*) sg13g2_maximal$} $t {\1}}
    "a DRC result naming no decks (ota_bias only)"    drc drc_ota_bias.txt {regsub -line {^decks .*\n} $t ""}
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
    "an extraction of another layout than the one drawn" pex pex.txt {
        regexp -line {^layout_read (\S+)$} $t -> h
        set h2 [string replace $h end end [expr {[string index $h end] eq "0" ? "1" : "0"}]]
        string map [list "layout_read $h" "layout_read $h2"] $t}
    "an extraction that names no layout it read" pex pex.txt {regsub -line {^layout_read .*\n} $t ""}
} {
    ilma::test "sign-off gate: $name fails, naming that file alone" {
        ilma::kit
        set files [dict get [list drc $::drcs lvs $::lvss ring ring.txt pex pex.txt] $step]
        set bad [sign::verdicts [planted $step $files [list $spoilfile $spoil]]]
        ilma::expect {[llength $bad] == 1 && [string match "*/$spoilfile: *" [lindex $bad 0]]} "gate said: $bad"
    }
}

# ---------------------------------------------------------------- cases past the limits
# Planted on copies by tests/signoff_cases.tcl (make ota-cases) and run through the
# sign-off's own DRC and LVS steps; read here. A case older than what it copied is stale.
proc case_result {name} {
    set t [product [list build cases $name.txt]]
    set ref [ilma::root build ota ota_lvs.spice]
    if {[string match lvs_* $name] && [file mtime [ilma::root build cases $name.txt]] < [file mtime $ref]} {
        error "stale build/cases/$name.txt: older than build/ota/ota_lvs.spice"
    }
    return $t
}
# the sign-off gate on a case's file (its step's lines under the case's own)
proc case_gate {name} {
    set step [expr {[string match lvs_* $name] ? "lvs" : "drc"}]
    set f [ilma::write [ilma::root build run layout_case_test $name $step.txt] [ilma::slurp [ilma::root build cases $name.txt]]]
    return [sign::why_fails $f]
}
# the Ant.b ratio the case took from the kit's rule values (the case's first word)
proc limit {t} { lindex [line $t "limit Ant.b"] 0 }
# the case's net as antenna_plate.py measured it (its own flood fill of the conductors)
proc net {t key} { line $t "net $key" }
# phi1's gates in the size table: count and area (W total x L, um2), a figure apart from
# both the layout and the deck
proc table_gates {cell pin} {
    set n 0; set a 0.0
    foreach r [ota::cell_rows $cell] {
        if {[dict get $r model] ne "cap_cmim" && [dict get $r g] eq $pin} {
            incr n [expr {[dict get $r nf] * [dict get $r m]}]
            set a [expr {$a + [dict get $r w] * [dict get $r l] * [dict get $r m]}]
        }
    }
    return [list $n $a]
}
set metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
# Each metal's Ant.b rule must report the net's gates exactly when the measured
# cumulative ratio after that metal is at or past the limit, and no other rule may fire.
proc antenna_agrees {t} {
    lassign [table_gates $::case::plate_cell $::case::plate_pin] ng ga
    ilma::expect {$ng > 0 && [net $t gates] == $ng} "gates on the net [net $t gates], size table $ng"
    ilma::expect {abs([net $t gate_area_um2] - $ga) < 1e-6} "gate area [net $t gate_area_um2] um2, size table $ga"
    ilma::expect {[net $t diode_area_um2] == 0} "a diffusion joins the net: Ant.e, not Ant.b, would apply"
    set lim [limit $t]
    ilma::expect {[line $t "report_limit Ant.b"] == $lim} "the deck's report says [line $t {report_limit Ant.b}], the rule files $lim"
    set want 0
    foreach m $::metals {
        set over [expr {[net $t ratio_$m] >= $lim}]
        set got [expr {[regexp -line "^rule Ant.b_$m (\\d+)\$" $t -> k] ? $k : 0}]
        ilma::expect {$got == ($over ? $ng : 0)} "Ant.b_$m: $got items, ratio [net $t ratio_$m] against $lim, $ng gates"
        incr want $got
    }
    ilma::expect {[line $t drc_count] == $want} "items [line $t drc_count], Ant.b items $want: another rule fired:\n$t"
    return $want
}
source [file join $here signoff_cases.tcl]
ilma::test "c-antenna: a 3.85 x 100 um metal2 plate on ota_cmfb's phi1 fails the top's DRC on Ant.b, every item counted once" {
    ilma::kit
    set t [case_result antenna_plate]
    ilma::expect {[line $t drc] eq "fail" && [line $t cell] eq "ota" && [line $t dut] eq "ota"} $t
    ilma::expect {[line $t decks] eq "main antenna sg13g2_maximal"} $t
    ilma::expect {[net $t plate_area_um2] == 385.0} "plate [net $t plate_um]"
    set n [antenna_agrees $t]
    # Metal1 alone is under the limit, Metal2 and every metal above it past: 6 rules
    ilma::expect {$n == 6 * [lindex [table_gates ota_cmfb phi1] 0]} "$n items"
    ilma::expect {[case_gate antenna_plate] ne ""} "the gate passed it"
}
ilma::test "antenna gate: the plate one 5 nm step under the deck's Ant.b ratio passes ota_cmfb's DRC, one step longer fails" {
    ilma::kit
    set u [case_result antenna_under]
    set o [case_result antenna_over]
    set lim [limit $u]
    ilma::expect {$lim == [limit $o] && $lim > 0} "limits $lim, [limit $o]"
    ilma::expect {[net $u ratio_TopMetal2] < $lim && [net $o ratio_TopMetal2] >= $lim} "ratios [net $u ratio_TopMetal2], [net $o ratio_TopMetal2], limit $lim"
    # the two plates differ by one 5 nm step of their length, nothing else
    ilma::expect {[regexp {^\((\S+),(\S+);(\S+),(\S+)\)$} [net $u plate_um] -> ux1 uy1 ux2 uy2]} [net $u plate_um]
    ilma::expect {[regexp {^\((\S+),(\S+);(\S+),(\S+)\)$} [net $o plate_um] -> ox1 oy1 ox2 oy2]} [net $o plate_um]
    ilma::expect {$ux1 == $ox1 && $ux2 == $ox2 && $uy2 == $oy2 && abs(($uy1 - $oy1) - 0.005) < 1e-9} "plates [net $u plate_um], [net $o plate_um]"
    ilma::expect {[line $u drc] eq "pass" && [line $u drc_count] == 0 && [line $u dut] eq "ota_cmfb"} $u
    ilma::expect {[case_gate antenna_under] eq ""} $u
    ilma::expect {[antenna_agrees $u] == 0} $u
    ilma::expect {[line $o drc] eq "fail" && [line $o dut] eq "ota_cmfb"} $o
    ilma::expect {[antenna_agrees $o] > 0} $o
}

# LVS: the four damages of ../shared/cases/c-lvs-damage, each alone on a copy of the
# reference; each a mismatch, and the port check names the damaged subckt alone
foreach {name sub what} {
    lvs_w_past   ota_core "device M1 (input pair): w one 5 nm step up"
    lvs_l_past   ota_core "device M5 (n cascode): l one 5 nm step up"
    lvs_swap_sub ota_core "the .subckt ota_core line: its outputs * exchanged"
    lvs_swap_top ota      "the .subckt ota line (the top): its inputs * exchanged"
} {
    ilma::test "c-lvs-damage $name: one damage in subckt $sub of a copy of the reference is an LVS mismatch" {
        ilma::kit
        set t [case_result $name]
        ilma::expect {[line $t lvs] eq "mismatch" && [line $t cell] eq "ota"} $t
        ilma::expect {[string match "*$what*" [line $t planted]]} $t
        ilma::expect {[case_gate $name] ne ""} "the gate passed it"
        set old [line $t old]; set new [line $t new]
        set ports [regexp -all -inline -line {^reason: port order of \.subckt (\S+) .*$} $t]
        switch $name {
            lvs_w_past - lvs_l_past {
                set k [expr {$name eq "lvs_w_past" ? "w" : "l"}]
                ilma::expect {[regexp "(?:^|\\s)$k=(\\S+)u" $old -> a] && [regexp "(?:^|\\s)$k=(\\S+)u" $new -> b]} "$old / $new"
                ilma::expect {abs($b - $a - 0.005) < 1e-9} "$k $a -> $b"
                set K [string toupper $k]
                ilma::expect {[regexp -line "^reason: device \\S+: property mismatch, .*$K layout (\[0-9.eE+-\]+) schematic (\[0-9.eE+-\]+)" $t -> la sb] && abs($la - $a) < 1e-9 && abs($sb - $b) < 1e-9} $t
                ilma::expect {![llength $ports] && [line $t ports] eq "agree with the symbols' pin order"} $t
            }
            default {
                ilma::expect {[regexp {^\.subckt (\S+) } $old -> c] && $c eq $sub} $old
                ilma::expect {[lsort [split $old]] eq [lsort [split $new]] && $old ne $new} "$old / $new"
                ilma::expect {[llength $ports] == 2 && [lindex $ports 1] eq $sub} "port reasons: $ports"
            }
        }
    }
}

# The port check alone, on the flow's reference: unchanged it agrees; each subckt in turn
# with two ports exchanged is named, alone; a missing subckt and a missing symbol too.
ilma::test "LVS port order: each subckt alone with two ports exchanged is named, the others pass" {
    ilma::kit
    set ref [ilma::slurp [ilma::root build ota ota_lvs.spice]]
    set all [concat ota $::sign::cells]
    ilma::expect {[sign::port_order $ref $all] eq ""} [sign::port_order $ref $all]
    foreach c $all {
        set pins [sign::subckt_pins $ref $c]
        foreach {i j} {0 1 end-1 end} {
            set sw [lreplace [lreplace $pins $i $i [lindex $pins $j]] $j $j [lindex $pins $i]]
            set t [regsub -line "^\\.subckt $c .*\$" $ref ".subckt $c [join $sw]"]
            set r [sign::port_order $t $all]
            ilma::expect {[llength $r] == 1 && [string match "port order of .subckt $c (*" [lindex $r 0]]} "$c $i/$j: $r"
        }
    }
    set r [sign::port_order [regsub -line {^\.subckt ota_bias .*$} $ref "* gone"] $all]
    ilma::expect {$r eq "{no .subckt ota_bias line in the reference}"} $r
    set r [sign::port_order $ref {nosuchcell}]
    ilma::expect {$r eq "{no symbol ota/nosuchcell.sym for .subckt nosuchcell}"} $r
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
