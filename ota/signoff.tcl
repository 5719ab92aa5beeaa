#!/usr/bin/env tclsh
# Sign-off of the OTA layout (top cell ota = ota_core + ota_bias + ota_cmfb): layout,
# DRC and LVS with the kit's KLayout decks, the guard-ring check, RC extraction with a
# simulation check, the picture, and the planted faults. Each step writes a short
# result file; the gates read those files.
#
#   tclsh ota/signoff.tcl layout            build/ota/*.mag, ota.gds and a GDS per cell
#   tclsh ota/signoff.tcl drc ?CELL?        build/ota/drc.txt (CELL ota) or drc_CELL.txt
#   tclsh ota/signoff.tcl lvs ?CELL?        build/ota/lvs.txt (CELL ota) or lvs_CELL.txt
#   tclsh ota/signoff.tcl ring              build/ota/ring.txt    ring pass|fail (every cell)
#   tclsh ota/signoff.tcl pex               build/ota/ota_pex.spice, build/ota/pex.txt
#   tclsh ota/signoff.tcl png               ota/ota_layout.png
#   tclsh ota/signoff.tcl fault KIND        build/faults/KIND.txt caught yes|no
#   tclsh ota/signoff.tcl check FILE...     exit 1 unless every result file passes
#
# The result-writing steps exit 0 whatever they find (so make keeps going and the files
# always exist); `check` is the gate that fails. Sourced by tests/test_layout.tcl for
# the report readers (sign::drc_read, sign::lvs_read).

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require ilma
source [file join [file dirname [file normalize [info script]]] ota_files.tcl]
# the cells' pin lists (lay_lib.tcl only defines procedures; none runs outside Magic)
source [file join [file dirname [file normalize [info script]]] lay_lib.tcl]

namespace eval sign {
    # the gate that must catch each planted layout fault (ota::faults lists them)
    variable fault_gate {spacing drc missize lvs open lvs short lvs cmfb_open lvs}
    # the cells below the top, in the order their scripts run; the top last
    variable cells {ota_core ota_bias ota_cmfb}
    # (the core after the two lower cells: it takes the width of the row they form)
    variable scripts {ota_bias ota_bias_layout.tcl ota_cmfb ota_cmfb_layout.tcl
                      ota_core ota_layout.tcl ota ota_top_layout.tcl}
    # the top's pins in the schematic's order
    variable pins [dict get $lay::cellpins ota]
}

proc sign::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return /opt/eda/bin/python3
}

# Runs a command with its output in a log; returns the exit code (never raises on a
# non-zero code: the decks signal findings that way).
proc sign::run {log args} {
    file mkdir [file dirname $log]
    set rc [catch {exec {*}$args >& $log} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    error "could not run [lindex $args 0]: $msg"
}

proc sign::magic {script log {envs {}}} {
    set kit [ilma::kit]
    set saved {}
    foreach {k v} $envs {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) } else { dict set saved $k "" }
        set ::env($k) $v
    }
    set rc [catch {run $log magic -dnull -noconsole \
        -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] $script < /dev/null} r]
    foreach {k v} $saved {
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    if {$rc} { error $r }
    return $r
}

proc sign::result {file lines} {
    ilma::write $file "[join $lines \n]\n"
    puts [join $lines \n]
}

# ---------------------------------------------------------------- layout
# The three cells, then the top that places them, each a Magic run with its own log.
# A fault run draws everything in its own folder (build/run/layout_fault_KIND).
proc sign::layout {{fault none}} {
    variable scripts
    set out [expr {$fault eq "none" ? [ilma::root build ota] : [ilma::root build run layout_fault_$fault]}]
    set logs [expr {$fault eq "none" ? [ilma::root build run layout_main] : $out}]
    file mkdir $out
    # stale cells would be reloaded by 'load': every run starts from an empty folder
    foreach f [glob -nocomplain -directory $out *.mag *.gds *.pins layout*.txt] { file delete $f }
    set envs [list ILMA_FAULT $fault]
    if {$fault ne "none"} { lappend envs ILMA_OUT $out }
    set times {}
    foreach {cell script} $scripts {
        set log [file join $logs magic_$cell.log]
        set t0 [clock milliseconds]
        set rc [magic [ilma::root ota $script] $log $envs]
        set gds [file join $out $cell.gds]
        if {$rc != 0 || ![file exists $gds]} {
            error "layout of $cell ($fault) failed, see $log:\n[join [lrange [split [ilma::slurp $log] \n] end-15 end] \n]"
        }
        lappend times "$cell [expr {([clock milliseconds] - $t0) / 1000.0}]"
    }
    set fh [open [file join $out layout.txt] a]
    puts $fh "seconds [join $times { }]"
    close $fh
    return [file join $out ota.gds]
}

# ---------------------------------------------------------------- DRC
# Reads a KLayout report database: the number of <item> entries and the count per
# rule. Returns a dict {count N rules {rule n ...}}.
proc sign::drc_read {lyrdb} {
    if {![file exists $lyrdb]} { error "no DRC report $lyrdb" }
    set xml [ilma::slurp $lyrdb]
    set rules [dict create]
    set n 0
    set p [string first "<items>" $xml]
    if {$p < 0} {
        # an empty database may close the element at once
        if {[string first "<items/>" $xml] < 0} { error "$lyrdb is not a KLayout report database" }
        return [dict create count 0 rules {}]
    }
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} [string range $xml $p end]] {
        incr n
        set cat "?"
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        dict incr rules $cat
    }
    return [dict create count $n rules $rules]
}

# The DRC gate: a report passes with no item at all.
proc sign::drc_verdict {lyrdb} {
    return [expr {[dict get [drc_read $lyrdb] count] == 0 ? "pass" : "fail"}]
}

proc sign::drc {gds top rundir resfile} {
    set kit [ilma::kit]
    file delete -force $rundir
    file mkdir $rundir
    set t0 [clock milliseconds]
    # main and extra rules, density off (a lone block always fails density), flat mode
    # so that each fault is reported once, one worker (the machine is shared)
    set rc [run [file join $rundir run_drc.log] [python] \
        [file join $kit libs.tech klayout tech drc run_drc.py] \
        --path=$gds --topcell=$top --run_dir=$rundir --no_density --mp=1 --run_mode=flat]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    # the deck merges its parts into one *_full.lyrdb; never count a rule twice
    set dbs [glob -nocomplain -directory $rundir *_full.lyrdb]
    if {![llength $dbs]} { set dbs [glob -nocomplain -directory $rundir *.lyrdb] }
    if {![llength $dbs]} {
        sign::result $resfile [list "drc_count -1" "drc fail" "reason: no report database (run_drc.py exit $rc, see $rundir/run_drc.log)"]
        return
    }
    set n 0; set rules [dict create]
    foreach db $dbs {
        set r [drc_read $db]
        incr n [dict get $r count]
        dict for {k v} [dict get $r rules] { dict incr rules $k $v }
    }
    set lines [list "drc_count $n" "drc [expr {$n == 0 ? "pass" : "fail"}]" \
        "cell $top" "gds [file normalize $gds]" "deck run_drc.py main+extra rules, --no_density, flat" \
        "run_drc_exit $rc" "seconds $dt"]
    dict for {k v} $rules { lappend lines "rule $k $v" }
    if {$n == 0 && $rc != 0} {
        lset lines 1 "drc fail"
        lappend lines "reason: run_drc.py exit $rc with an empty report"
    }
    sign::result $resfile $lines
}

# ---------------------------------------------------------------- LVS
# The reference: xschem's hierarchical LVS netlist (make ota-sch) when it exists; until
# then, and for a trial table (ILMA_SIZES, as the layout scripts take it, for trying
# other sizes by hand), a CDL written from the size table with the same four subckts.
proc sign::lvs_netlist {rundir} {
    set xs [ilma::root build ota ota_lvs.spice]
    set csv [ilma::root ota ota_sizes.csv]
    set trial [expr {[info exists ::env(ILMA_SIZES)] && $::env(ILMA_SIZES) ne ""}]
    if {$trial} { set csv $::env(ILMA_SIZES) }
    if {!$trial && [file exists $xs]} {
        return [list $xs "xschem netlist, [netlist_vs_csv $xs $csv]"]
    }
    set cdl [file join $rundir ota.cdl]
    ilma::write $cdl [cdl $csv]
    set why [expr {$trial ? "trial table" : "no xschem netlist yet"}]
    return [list $cdl "CDL from [file normalize $csv] ($why)"]
}

# A hierarchical CDL of the table: one subckt per cell with its M and C cards, pins in
# the schematic's order, and the top calling the three (their pins are the top's nets).
proc sign::cdl {csv} {
    variable cells
    set t "* LVS reference written from [file tail $csv] (no xschem netlist)\n"
    foreach cell $cells {
        append t ".subckt $cell [join [dict get $lay::cellpins $cell]]\n"
        foreach r [ota::cell_rows $cell $csv] {
            dict with r {
                if {$model eq "cap_cmim"} {
                    append t "C$dev $d $s cap_cmim W=${w}u L=${l}u\n"
                } else {
                    append t "M$dev $d $g $s $b $model W=${w}u L=${l}u ng=$nf m=$m\n"
                }
            }
        }
        append t ".ends $cell\n"
    }
    append t ".subckt ota [join [dict get $lay::cellpins ota]]\n"
    foreach cell $cells {
        append t "X$cell [join [dict get $lay::cellpins $cell]] $cell\n"
    }
    append t ".ends ota\n"
    return $t
}

# One subckt of a netlist (with its continuation lines), for the LVS of one cell.
proc sign::subckt {text cell} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$cell\\s" "$line "]} { set in 1 }
        if {$in} {
            lappend out $line
            if {[regexp -nocase {^\.ends} $line]} { break }
        }
    }
    if {![llength $out]} { error "no subckt $cell in the LVS reference" }
    return "[join $out \n]\n"
}

# Whether a schematic netlist holds the sizes of the table (a note for the result
# file; LVS itself is the judge).
# A SPICE size in um: 3.6u, 3.6e-6 (metres, as xschem writes the MIM caps) or a count.
proc sign::spice_um {v} {
    if {[regexp {^([-+0-9.eE]+)u$} $v -> x]} { return $x }
    if {[string is double -strict $v] && abs($v) < 1e-3 && $v != 0} { return [expr {$v * 1e6}] }
    return $v
}

proc sign::netlist_vs_csv {net csv} {
    set sch [dict create]
    foreach line [split [ilma::slurp $net] \n] {
        if {[regexp -nocase {^M(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$} $line -> nm pars]
            || [regexp -nocase {^C(\S+)\s+\S+\s+\S+\s+cap_cmim\s+(.*)$} $line -> nm pars]} {
            foreach kv [split [string trim $pars]] {
                if {[regexp {^(\w+)=(\S+)$} [string tolower $kv] -> k v]} { dict set sch $nm $k [spice_um $v] }
            }
        }
    }
    set diffs {}
    foreach r [ota::sizes $csv] {
        set n [dict get $r dev]
        # xschem may or may not repeat the element letter in front of the name
        if {![dict exists $sch $n]} {
            if {[dict exists $sch [string range $n 1 end]]} { set n [string range $n 1 end] } else {
                lappend diffs "[dict get $r dev] missing"; continue
            }
        }
        set keys [expr {[dict get $r model] eq "cap_cmim" ? {w w l l} : {w w l l ng nf}}]
        foreach {k c} $keys {
            set a [expr {[dict exists $sch $n $k] ? [dict get $sch $n $k] : "?"}]
            set b [dict get $r $c]
            if {![string is double -strict $a] || abs($a - $b) > 1e-6} { lappend diffs "[dict get $r dev] $k $a/$b" }
        }
    }
    if {![llength $diffs]} { return "sizes agree with [file tail $csv]" }
    return "differs from [file tail $csv]: [join [lrange $diffs 0 5] {, }]"
}

# Reads a run_lvs.py result: its log (the "Comparison mode" line) and the .lvsdb cross
# reference. Matched only when the log says PASS, the top circuit pair has status 1,
# every net, pin and device pair has status 1 and the comparer logged no error.
# Returns a dict {status match|mismatch reasons {...}}.
proc sign::lvs_read {log lvsdb} {
    set reasons {}
    set outcome ""
    if {![file exists $log]} {
        lappend reasons "no LVS log $log"
    } elseif {![regexp {Comparison mode: (PASS|FAIL)} [ilma::slurp $log] -> outcome]} {
        lappend reasons "no comparison outcome in the LVS log"
    } elseif {$outcome ne "PASS"} {
        lappend reasons "comparison mode FAIL"
    }
    if {![file exists $lvsdb]} {
        lappend reasons "no LVS database $lvsdb"
        return [dict create status mismatch reasons $reasons]
    }
    set sec ""; set dev ""; set circ_status ""
    set devs [dict create J {} H {}]
    set bad {N 0 P 0 D 0 X 0}
    foreach line [split [ilma::slurp $lvsdb] \n] {
        if {[regexp {^([JHZ])\($} $line -> s]} { set sec $s; continue }
        if {$sec in {J H}} {
            if {[regexp {^  D\((\S+) (\S+)$} $line -> id cls]} {
                set dev $id
                dict set devs $sec $id [dict create name $id]
            } elseif {$dev ne "" && [regexp {^   I\((.*)\)$} $line -> nm]} {
                dict set devs $sec $dev name $nm
            } elseif {$dev ne "" && [regexp {^   E\((W|L) (\S+)\)$} $line -> k v]} {
                dict set devs $sec $dev $k $v
            } elseif {[regexp {^  \)} $line]} {
                set dev ""
            }
        } elseif {$sec eq "Z"} {
            if {[regexp {^ X\((\S+) (\S+) (\S+)$} $line -> a b st]} {
                set circ_status $st
                if {$st ne "1"} { lappend reasons "circuit $a/$b status $st" }
            } elseif {[regexp {M\(([EW]) B\('(.*)'\)\)} $line -> lvl txt]} {
                set txt [string map {\\' '} $txt]
                lappend reasons [expr {$lvl eq "E" ? "error" : "warning"}]:\ $txt
            } elseif {[regexp {^   ([NPDX])\((\S+) (\S+) (\S+)\)$} $line -> kind a b st]} {
                if {$st eq "1"} continue
                dict incr bad $kind
                if {$kind eq "D"} {
                    set la [expr {[dict exists $devs J $a] ? [dict get $devs J $a] : {}}]
                    set sb [expr {[dict exists $devs H $b] ? [dict get $devs H $b] : {}}]
                    set what [expr {$st eq "W" ? "property mismatch" : "unmatched (status $st)"}]
                    set txt "device [expr {[dict exists $sb name] ? [dict get $sb name] : "layout $a"}]: $what"
                    foreach k {W L} {
                        if {[dict exists $la $k] || [dict exists $sb $k]} {
                            append txt ", $k layout [expr {[dict exists $la $k] ? [dict get $la $k] : "-"}] schematic [expr {[dict exists $sb $k] ? [dict get $sb $k] : "-"}]"
                        }
                    }
                    lappend reasons $txt
                }
            }
        }
    }
    if {$circ_status eq ""} { lappend reasons "no circuit pair in the cross reference" }
    foreach {k nm} {N nets P pins X subcircuits} {
        if {[dict get $bad $k]} { lappend reasons "[dict get $bad $k] $nm unmatched" }
    }
    set status [expr {[llength $reasons] ? "mismatch" : "match"}]
    return [dict create status $status reasons $reasons]
}

proc sign::lvs {gds top rundir resfile} {
    set kit [ilma::kit]
    file delete -force $rundir
    file mkdir $rundir
    lassign [lvs_netlist $rundir] net note
    if {$top ne "ota"} {
        # a cell alone is compared with its own subckt
        set sub [file join $rundir $top.cdl]
        if {[catch {ilma::write $sub [subckt [ilma::slurp $net] $top]} e]} {
            sign::result $resfile [list "lvs mismatch" "cell $top" "reason: $e ([file normalize $net])"]
            return
        }
        set note "subckt $top of [file normalize $net] ($note)"
        set net $sub
    }
    set t0 [clock milliseconds]
    set rc [run [file join $rundir run_lvs.log] [python] \
        [file join $kit libs.tech klayout tech lvs run_lvs.py] \
        --layout=$gds --netlist=$net --topcell=$top --run_dir=$rundir]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set dbs [glob -nocomplain -directory $rundir *.lvsdb]
    set r [lvs_read [file join $rundir run_lvs.log] [expr {[llength $dbs] ? [lindex $dbs 0] : [file join $rundir none.lvsdb]}]]
    set lines [list "lvs [dict get $r status]" "cell $top" "gds [file normalize $gds]" \
        "netlist [file normalize $net] ($note)" "run_lvs_exit $rc" "seconds $dt"]
    foreach x [dict get $r reasons] { lappend lines "reason: $x" }
    sign::result $resfile $lines
}

# ---------------------------------------------------------------- guard rings
# The top and each cell on its own: every ring of every cell, and the cell's gates
# inside its own rings (a cell must be guarded before the top places it).
proc sign::ring {gds resfile} {
    variable cells
    ilma::kit
    set dir [ilma::root build run layout_ring]
    file mkdir $dir
    set ok 1
    set lines {}
    foreach c [concat ota $cells] {
        set log [file join $dir ring_$c.log]
        set rc [run $log [python] [ilma::root ota ring_check.py] $gds --top $c]
        if {$rc != 0} { set ok 0 }
        lappend lines "ring_$c [expr {$rc == 0 ? "pass" : "fail"}]"
        foreach l [split [string trim [ilma::slurp $log]] \n] { lappend lines "check $c: $l" }
    }
    set rc2 [run [file join $dir selftest.log] [python] [ilma::root ota ring_check.py] --selftest]
    set lines [linsert $lines 0 "ring [expr {$ok ? "pass" : "fail"}]" "gds [file normalize $gds]"]
    lappend lines "selftest [expr {$rc2 == 0 ? "pass" : "fail"}]"
    foreach l [split [string trim [ilma::slurp [file join $dir selftest.log]]] \n] {
        if {[string match "PASS *" $l] || [string match "FAIL *" $l]} { lappend lines "selftest: $l" }
    }
    sign::result $resfile $lines
}

# ---------------------------------------------------------------- extraction
# Puts the extracted subcircuit's pins in the schematic's order (Magic orders ports by
# their index; the schematic may list them otherwise). The pins are net names inside
# the subcircuit, so only the header line changes: the devices, the parasitics and the
# internal nets (cmfb, which the benches attach to) stay in `ota` itself.
proc sign::pex_wrap {txt got want} {
    if {[lsort $got] ne [lsort $want]} { error "extracted pins ($got) are not the schematic's ($want)" }
    set out {}
    set state 0
    foreach line [split $txt \n] {
        if {$state == 0 && [regexp {^\.subckt\s+ota\s} $line]} {
            lappend out ".subckt ota $want"
            set state 1
            continue
        }
        # the old header's continuation lines go with it
        if {$state == 1 && [string match "+*" $line]} continue
        if {$state == 1} { set state 2 }
        lappend out $line
    }
    return [join $out \n]
}

# The pins of `.subckt ota` (continuation lines joined), "" when there is none.
proc sign::subckt_pins {txt name} {
    set pins ""
    set in 0
    foreach line [split $txt \n] {
        if {!$in && [regexp "^\\.subckt\\s+$name\\s+(.*)\$" $line -> p]} { set pins $p; set in 1; continue }
        if {$in && [regexp {^\+\s*(.*)$} $line -> p]} { append pins " $p"; continue }
        if {$in} break
    }
    return [string trim [regsub -all {\s+} $pins " "]]
}

proc sign::pex {} {
    set kit [ilma::kit]
    set log [ilma::root build run layout_main pex_magic.log]
    set out [ilma::root build ota ota_pex.spice]
    file delete -force $out
    set t0 [clock milliseconds]
    magic [ilma::root ota ota_pex.tcl] $log
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines {}
    if {![file exists $out]} {
        sign::result [ilma::root build ota pex.txt] [list "pex fail" "reason: no netlist, see $log"]
        return
    }
    # pin order: the schematic's when xschem's netlist exists, else the agreed order
    variable pins
    set want $pins
    set ref [ilma::root build ota ota_lvs.spice]
    if {[file exists $ref] && [subckt_pins [ilma::slurp $ref] ota] ne ""} {
        set want [subckt_pins [ilma::slurp $ref] ota]
    }
    set txt [ilma::slurp $out]
    set got [subckt_pins $txt ota]
    if {$got eq ""} {
        sign::result [ilma::root build ota pex.txt] [list "pex fail" "reason: no .subckt ota in $out"]
        return
    }
    if {$got ne $want} {
        if {[catch {pex_wrap $txt $got $want} t2]} {
            sign::result [ilma::root build ota pex.txt] [list "pex fail" "reason: $t2"]
            return
        }
        set txt $t2
        ilma::write $out $txt
        lappend lines "pin_order reordered: extracted ($got) -> schematic ($want)"
    } else {
        lappend lines "pin_order $got"
    }
    set ndev [regexp -all -line {^X\S*\s.*sg13_hv_[np]mos} $txt]
    set nmim [regexp -all -line {^X\S*\s.*cap_cmim} $txt]
    set nres [regexp -all -line {^R\S*\s} $txt]
    set ncap [regexp -all -line {^C\S*\s} $txt]
    # the benches attach to the CMFB node by name
    set body {}
    regexp {(?w)^\.subckt\s+ota\s.*?^\.ends} $txt body
    set hascmfb [regexp {[ \n]cmfb[ \n]} $body]
    # dummies have source and drain on one node, which Magic reports as a missing terminal
    set nwarn 0
    regexp {extract_warnings (\d+)} [ilma::slurp $log] -> nwarn
    lappend lines "devices $ndev cap_cmim $nmim resistors $nres capacitors $ncap extract_warnings $nwarn" \
        "net_cmfb [expr {$hascmfb ? "yes" : "no"}]" "seconds $dt"
    # proof that it simulates: an operating point with the kit's models
    set run [ilma::rundir layout_pex_op]
    set m [ilma::models]
    ilma::write [file join $run op.cir] [string map [list @M@ $m @N@ $out @P@ $want] {* extracted OTA: operating point with the kit models
.lib @M@/cornerMOShv.lib mos_tt
.lib @M@/cornerCAP.lib cap_typ
.include @N@
Vdd vdd 0 3.3
Vss vss 0 0
Iref vdd iref 1e-6
Vocm vocm 0 1.65
Vphi1 phi1 0 3.3
Vphi1b phi1b 0 0
Vphi2 phi2 0 0
Vphi2b phi2b 0 3.3
Vinp inp 0 1.2
Vinn inn 0 1.2
Xdut @P@ ota
.control
op
echo "op_vdd_current $&i(Vdd)" > op.txt
echo "op_outp $&v(outp)" >> op.txt
echo "op_outn $&v(outn)" >> op.txt
echo "op_iref $&v(iref)" >> op.txt
echo "op_cmfb $&v(xdut.cmfb)" >> op.txt
.endc
.end
}]
    set t1 [clock milliseconds]
    if {[catch {ilma::spice $run op.cir} e]} {
        lappend lines "pex_op fail" "reason: [lindex [split $e \n] 0]"
        sign::result [ilma::root build ota pex.txt] [linsert $lines 0 "pex fail"]
        return
    }
    set res [ilma::results [file join $run op.txt]]
    set ok 1
    dict for {k v} $res {
        if {![string is double -strict $v]} { set ok 0 }
        lappend lines "$k $v"
    }
    if {[dict size $res] < 5} { set ok 0 }
    lappend lines "op_seconds [expr {([clock milliseconds] - $t1) / 1000.0}]"
    lappend lines "pex_op [expr {$ok ? "ok" : "fail"}]"
    if {!$hascmfb} { lappend lines "reason: no net cmfb in subckt ota" }
    set pass [expr {$ok && $hascmfb}]
    sign::result [ilma::root build ota pex.txt] [linsert $lines 0 "pex [expr {$pass ? "pass" : "fail"}]" "netlist $out"]
}

# ---------------------------------------------------------------- picture
# Drawn by gnuplot from Magic's flattened cell (Tcl, not KLayout: the picture is no check).
proc sign::png {gds png} {
    ilma::kit
    set log [ilma::root build run layout_png png.log]
    set rc [run $log tclsh [ilma::root tcl layout_plot.tcl] [file dirname $gds] ota $png 1200]
    if {$rc} { error "layout_plot.tcl failed: [ilma::slurp $log]" }
    puts "png [file normalize $png] [file size $png] bytes"
}

# ---------------------------------------------------------------- faults
proc sign::fault {kind} {
    variable fault_gate
    if {![dict exists $fault_gate $kind]} { error "unknown fault \"$kind\"; the layout faults are [join [dict keys $fault_gate] {, }]" }
    set gds [layout $kind]
    set dir [file dirname $gds]
    drc $gds ota [ilma::root build run layout_fault_${kind}_drc] [file join $dir drc.txt]
    lvs $gds ota [ilma::root build run layout_fault_${kind}_lvs] [file join $dir lvs.txt]
    set d [ilma::slurp [file join $dir drc.txt]]
    set l [ilma::slurp [file join $dir lvs.txt]]
    regexp -line {^drc_count (-?\d+)} $d -> ndrc
    regexp -line {^lvs (\S+)} $l -> lvs
    set gate [dict get $fault_gate $kind]
    set caught [expr {$gate eq "drc" ? $ndrc > 0 : $lvs ne "match"}]
    set what {}
    regexp -line {^fault \S+: (.*)$} [ilma::slurp [file join $dir layout.txt]] -> what
    set lines [list "fault $kind" "planted $what" "gate $gate" "caught [expr {$caught ? "yes" : "no"}]" \
        "drc_count $ndrc" "lvs $lvs"]
    foreach x [split [string trim $l] \n] {
        if {[string match "reason:*" $x]} { lappend lines "lvs_$x" }
    }
    foreach x [split [string trim $d] \n] {
        if {[string match "rule *" $x]} { lappend lines "drc_$x" }
    }
    sign::result [ilma::root build faults $kind.txt] $lines
}

# ---------------------------------------------------------------- gate
# Why one result file fails its gate, "" when it passes. Every term is read on its own:
# DRC a count of 0 and the word pass; LVS match with no reason line; the ring check
# pass overall, for each cell it names, with no ring open, and its self test; the
# extraction pass with an operating point; a fault caught.
proc sign::why_fails {f} {
    if {![file exists $f]} { return "missing" }
    set t [ilma::slurp $f]
    switch -glob -- [file tail $f] {
        drc.txt - drc_*.txt {
            if {![regexp -line {^drc_count 0$} $t]} { return "drc_count [expr {[regexp -line {^drc_count (\S+)} $t -> n] ? $n : "none"}]" }
            if {![regexp -line {^drc pass$} $t]} { return "not drc pass" }
        }
        lvs.txt - lvs_*.txt {
            if {![regexp -line {^lvs match$} $t]} { return "not lvs match" }
            if {[regexp -line {^reason: (.*)$} $t -> r]} { return "reason: $r" }
        }
        ring.txt {
            if {![regexp -line {^ring pass$} $t]} { return "ring not pass" }
            if {![regexp -line {^selftest pass$} $t]} { return "selftest not pass" }
            foreach {- c v} [regexp -all -line -inline {^ring_(\S+) (\S+)$} $t] {
                if {$v ne "pass"} { return "ring of $c $v" }
            }
            if {![regexp -line {^ring_\S+ } $t]} { return "no cell checked" }
            if {[regexp -line {^check (\S+): .*(open|outside|no contacts)} $t l]} { return $l }
        }
        pex.txt {
            if {![regexp -line {^pex pass$} $t]} { return "not pex pass" }
            if {![regexp -line {^pex_op ok$} $t]} { return "no operating point" }
        }
        default {
            if {![regexp -line {^caught yes$} $t]} { return "not caught" }
        }
    }
    return ""
}

# The gate over several result files (the top and each cell): each that fails, with why.
proc sign::verdicts {files} {
    set bad {}
    foreach f $files {
        set w [why_fails $f]
        if {$w ne ""} { lappend bad "$f: $w" }
    }
    return $bad
}

# Exit 1 unless every named result file passes.
proc sign::check {files} {
    set bad [verdicts $files]
    if {[llength $bad]} {
        puts stderr "sign-off gate failed:\n  [join $bad "\n  "]"
        exit 1
    }
    puts "sign-off gate passed: [llength $files] result(s)"
}

# the result file of a step for one cell: drc.txt for the top, drc_CELL.txt otherwise
proc sign::resfile {step cell} {
    variable cells
    if {$cell eq "ota"} { return [ilma::root build ota $step.txt] }
    if {$cell ni $cells} { error "unknown cell \"$cell\"; the OTA's cells are ota, [join $cells {, }]" }
    return [ilma::root build ota ${step}_$cell.txt]
}

proc sign::main {argv} {
    set cmd [lindex $argv 0]
    set gds [ilma::root build ota ota.gds]
    set cell [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ota"}]
    set cgds [ilma::root build ota $cell.gds]
    set sfx [expr {$cell eq "ota" ? "" : "_$cell"}]
    switch -- $cmd {
        layout { puts "layout [layout]"; puts [ilma::slurp [ilma::root build ota layout.txt]] }
        drc    { set f [resfile drc $cell]; drc $cgds $cell [ilma::root build run layout_drc$sfx] $f }
        lvs    { set f [resfile lvs $cell]; lvs $cgds $cell [ilma::root build run layout_lvs$sfx] $f }
        ring   { ring $gds [ilma::root build ota ring.txt] }
        pex    { pex }
        png    { png $gds [ilma::root ota ota_layout.png] }
        fault  { fault [lindex $argv 1] }
        check  { check [lrange $argv 1 end] }
        default { error "unknown step \"$cmd\"; usage: signoff.tcl layout|drc ?CELL?|lvs ?CELL?|ring|pex|png|fault KIND|check FILE..." }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main signoff.tcl { sign::main $::argv }
}
