#!/usr/bin/env tclsh
# Sign-off of the OTA layout (top cell ota = ota_core + ota_bias + ota_cmfb): layout,
# DRC and LVS with the kit's KLayout decks, the guard-ring check, RC extraction with a
# simulation check, the picture. Each step writes a short result file; the gates read
# those files. The planted layout faults run these same steps on a patched copy of the
# sources (tests/faults.tcl), never through an option here.
#
#   tclsh ota/signoff.tcl layout            build/ota/*.mag, ota.gds and a GDS per cell
#   tclsh ota/signoff.tcl drc ?CELL?        build/ota/drc.txt (CELL ota) or drc_CELL.txt:
#                                           main, extra and antenna rules, no density
#   tclsh ota/signoff.tcl lvs ?CELL?        build/ota/lvs.txt (CELL ota) or lvs_CELL.txt:
#                                           kit LVS, and the port order of the symbols
#   tclsh ota/signoff.tcl ring              build/ota/ring.txt    ring pass|fail (every cell)
#   tclsh ota/signoff.tcl pex               build/ota/ota_pex.spice, build/ota/pex.txt
#   tclsh ota/signoff.tcl png               ota/ota_layout.png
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
proc sign::layout {} {
    variable scripts
    set out [ilma::root build ota]
    set logs [ilma::root build run layout_main]
    file mkdir $out
    # stale cells would be reloaded by 'load': every run starts from an empty folder
    foreach f [glob -nocomplain -directory $out *.mag *.gds *.pins layout*.txt] { file delete $f }
    set times {}
    foreach {cell script} $scripts {
        set log [file join $logs magic_$cell.log]
        set t0 [clock milliseconds]
        set rc [magic [ilma::root ota $script] $log]
        set gds [file join $out $cell.gds]
        if {$rc != 0 || ![file exists $gds]} {
            error "layout of $cell failed, see $log:\n[join [lrange [split [ilma::slurp $log] \n] end-15 end] \n]"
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

# The kit's decks the DRC step runs, each a part of run_drc.py: main (the rule tables),
# antenna (--antenna: Ant.a .. Ant.i) and sg13g2_maximal (the extra rules, on unless
# --disable_extra_rules). density is left out (--no_density): the brief allows it on a
# lone block only, density and fill being a finished tile's. The gate refuses a result
# that does not name every deck of drc_decks as run.
namespace eval sign {
    variable drc_decks {main antenna sg13g2_maximal}
    variable drc_off {density}
}

# The decks run_drc.py ran in a run folder: it starts each deck's KLayout run with a log
# named after the deck (<layout>_<topcell>_<deck>.log) that names the deck's report.
proc sign::drc_ran {rundir gds top} {
    variable drc_decks
    set ran {}
    set stem [file rootname [file tail $gds]]
    foreach f [lsort [glob -nocomplain -directory $rundir ${stem}_${top}_*.log]] {
        set deck [string range [file rootname [file tail $f]] [string length ${stem}_${top}_] end]
        if {[regexp "output at: \\S*${stem}_${top}_[string map {. \\.} $deck]\\.lyrdb" [ilma::slurp $f]]} {
            lappend ran $deck
        }
    }
    # in the order of drc_decks, any other after them
    set order {}
    foreach d [concat $drc_decks $ran] { if {$d in $ran && $d ni $order} { lappend order $d } }
    return $order
}

proc sign::drc {gds top rundir resfile} {
    variable drc_decks
    variable drc_off
    set kit [ilma::kit]
    file delete -force $rundir
    file mkdir $rundir
    set t0 [clock milliseconds]
    # the main, extra and antenna rules, density off (a lone block always fails density),
    # flat mode so that each fault is reported once, one worker (the machine is shared)
    set rc [run [file join $rundir run_drc.log] [python] \
        [file join $kit libs.tech klayout tech drc run_drc.py] \
        --path=$gds --topcell=$top --run_dir=$rundir --antenna --no_density --mp=1 --run_mode=flat]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ran [drc_ran $rundir $gds $top]
    # run_drc.py merges the reports of its decks into one *_full.lyrdb once every deck
    # has ended, and deletes the parts: that one report holds each item once. A lone
    # part is left only when one deck ran, or when a deck stopped before the merge.
    set full [glob -nocomplain -directory $rundir *_full.lyrdb]
    set dbs [expr {[llength $full] ? $full : [glob -nocomplain -directory $rundir *.lyrdb]}]
    set head [list "cell $top" "gds [file normalize $gds]" \
        "deck run_drc.py --antenna --no_density --run_mode=flat" \
        "decks [join $ran]" "decks_off [join $drc_off]" "run_drc_exit $rc" "seconds $dt"]
    if {[llength $dbs] != 1} {
        sign::result $resfile [concat [list "drc_count -1" "drc fail"] $head \
            [list "reason: [llength $dbs] report databases, not one (run_drc.py exit $rc, see $rundir/run_drc.log)"]]
        return
    }
    set r [drc_read [lindex $dbs 0]]
    set n [dict get $r count]
    set why {}
    foreach d $drc_decks {
        if {$d ni $ran} { lappend why "deck $d did not run" }
    }
    if {[llength $ran] > 1 && ![llength $full]} { lappend why "no merged report: a deck stopped before run_drc.py merged them" }
    if {$n == 0 && $rc != 0} { lappend why "run_drc.py exit $rc with an empty report" }
    set ok [expr {$n == 0 && ![llength $why]}]
    set lines [concat [list "drc_count $n" "drc [expr {$ok ? "pass" : "fail"}]"] $head]
    dict for {k v} [dict get $r rules] { lappend lines "rule $k $v" }
    foreach w $why { lappend lines "reason: $w" }
    sign::result $resfile $lines
}

# ---------------------------------------------------------------- LVS
# The reference: xschem's hierarchical LVS netlist (make ota-sch) when it exists; until
# then a CDL written from the size table with the same four subckts.
proc sign::lvs_netlist {rundir} {
    set xs [ilma::root build ota ota_lvs.spice]
    set csv [ilma::root ota ota_sizes.csv]
    if {[file exists $xs]} {
        return [list $xs "xschem netlist, [netlist_vs_csv $xs $csv]"]
    }
    set cdl [file join $rundir ota.cdl]
    ilma::write $cdl [cdl $csv]
    return [list $cdl "CDL from [file normalize $csv] (no xschem netlist yet)"]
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

# The port order of each subckt line of the reference against the interface its users
# instantiate the cell by: the cell's xschem symbol (ota/CELL.sym), whose pin order
# xschem's @pinlist follows. The kit's LVS matches the top cell's ports by name, so two
# ports exchanged on the top's .subckt line pass there; a lower cell's order it sees only
# through the reference's own call of it. Returns the reasons, one per cell whose order
# differs or whose subckt or symbol is missing; none when all agree.
proc sign::port_order {text cells} {
    set reasons {}
    foreach c $cells {
        if {![file exists [ilma::root ota $c.sym]]} { lappend reasons "no symbol ota/$c.sym for .subckt $c"; continue }
        set want [dict keys [ilma::sch::pins $c.sym [list [ilma::root ota]]]]
        set got [subckt_pins $text $c]
        if {$got eq ""} {
            lappend reasons "no .subckt $c line in the reference"
        } elseif {$got ne [join $want]} {
            lappend reasons "port order of .subckt $c ($got) is not that of ota/$c.sym ([join $want])"
        }
    }
    return $reasons
}

# ref: the reference netlist in place of the flow's (lvs_netlist), "" for the flow's.
proc sign::lvs {gds top rundir resfile {ref ""}} {
    variable cells
    set kit [ilma::kit]
    file delete -force $rundir
    file mkdir $rundir
    if {$ref eq ""} {
        lassign [lvs_netlist $rundir] net note
    } else {
        if {![file exists $ref]} { error "no reference netlist $ref" }
        lassign [list $ref "given reference"] net note
    }
    # the top's reference holds every cell's subckt; a cell alone, its own
    set ports [port_order [ilma::slurp $net] [expr {$top eq "ota" ? [concat ota $cells] : [list $top]}]]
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
    set reasons [concat [dict get $r reasons] $ports]
    set lines [list "lvs [expr {[llength $reasons] ? "mismatch" : "match"}]" "cell $top" "gds [file normalize $gds]" \
        "netlist [file normalize $net] ($note)" \
        "ports [expr {[llength $ports] ? "differ from" : "agree with"}] the symbols' pin order" \
        "kit_lvs [dict get $r status]" "run_lvs_exit $rc" "seconds $dt"]
    foreach x $reasons { lappend lines "reason: $x" }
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

# ---------------------------------------------------------------- extraction's capacitance
# The extraction's parasitic capacitance is held net by net against an estimate made from
# the GDS alone (ota/pex_cap.py: KLayout's LayoutToNetlist and Region operations, the
# kit's coefficients from its Magic extraction rules), so that an extraction that loses
# or doubles capacitance cannot pass as a post-layout view. The gate is the ratio
# extracted / estimate.
# Measured on the flow's own extraction of the OTA (28 nets, layout of commit 63d2a96):
# per net 0.71 (phi2b) to 1.18 (ota_bias.pb), the total 0.85; the estimate runs highest
# on the nets wired densely over devices (ota_core.f1 0.75, outn 0.73), where its fringe
# strips and Magic's fringe model part most. Per net 0.6 .. 1.4: 0.11 under the lowest and 0.22
# over the highest measured, and still narrow enough that any one net doubled
# (0.71 x 2 = 1.42) or halved (1.18 / 2 = 0.59) fails. The total 0.7 .. 1.0: 0.15 either
# side of 0.85. Measured against it: Magic's netlist before extresist's double count was
# mended held 1.02 .. 3.0 per net and 1.79 in total; `ext2spice cthresh 5` (the case
# c-pex-caps) keeps 41 of 208 capacitors and puts 13 nets under 0.6 (vocm 0.30).
namespace eval sign {
    variable cap_limits {net {0.6 1.4} total {0.7 1.0}}
}

# A SPICE capacitance in fF: 3.1f, 0.17p, 2e-15, 0. Error on anything else.
proc sign::cap_fF {v} {
    set s {f 1 p 1e3 n 1e6 u 1e9 m 1e12 a 1e-3 meg 1e21 k 1e18 g 1e24 t 1e27}
    if {[string is double -strict $v]} { return [expr {$v * 1e15}] }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumakgt])[a-z]*$} $v -> x u]
        && [string is double -strict $x]} {
        return [expr {$x * [dict get $s [string tolower $u]]}]
    }
    error "not a capacitance: \"$v\""
}

# The C cards of subckt ota summed per net (a card counts on both of its nets), names as
# the layout's: an extresist node (outp.t3, outp.n12) is its net's, a cell's net loses
# Magic's instance number (ota_core_0.f1 -> ota_core.f1), an alias of the estimate's
# takes that net's name. Returns {cards N total fF nets {name fF ...}}.
proc sign::cap_sums {netlist {aliases {}}} {
    set body ""
    if {![regexp {(?w)^\.subckt\s+ota\s.*?^\.ends} $netlist body]} { error "no .subckt ota" }
    set nets [dict create]
    set n 0
    set total 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set c [cap_fF $v]
        incr n
        set total [expr {$total + $c}]
        foreach x [list $a $b] {
            # a name the estimate knows as it stands (a cell's label n1 is no extresist node)
            regsub {\.[tn][0-9]+$} $x {} base
            set name ""
            foreach y [list $x $base] {
                regsub {^([A-Za-z0-9_]+)_[0-9]+\.} $y {\1.} y
                if {$name eq "" && [dict exists $aliases $y]} { set name [dict get $aliases $y] }
            }
            if {$name eq ""} { set name $y }
            dict set nets $name [expr {([dict exists $nets $name] ? [dict get $nets $name] : 0.0) + $c}]
        }
    }
    return [dict create cards $n total $total nets $nets]
}

# pex_cap.py's file: {total fF substrate NAME nets {name fF ...} aliases {alias name ...}}
proc sign::cap_estimate_read {file} {
    if {![file exists $file]} { error "no capacitance estimate $file" }
    set e [dict create nets {} aliases {}]
    set i 0
    foreach line [split [ilma::slurp $file] \n] {
        incr i
        if {[regexp {^net (\S+) (\S+) aliases (\S+)} $line -> nm c al]} {
            if {![string is double -strict $c]} { error "$file:$i: capacitance \"$c\" of net $nm is no number" }
            dict set e nets $nm $c
            foreach a [split $al ,] { dict set e aliases $a $nm }
        } elseif {[regexp {^(total|substrate) (\S+)$} $line -> k v]} {
            dict set e $k $v
        }
    }
    if {![dict exists $e total] || ![dict size [dict get $e nets]]} { error "$file holds no estimate (no net or total line)" }
    return $e
}

# Why a ratio is outside its limits ("" when inside).
# kind: net or total; what: the name it is reported by.
proc sign::cap_outside {kind what ext est} {
    variable cap_limits
    lassign [dict get $cap_limits $kind] lo hi
    if {![string is double -strict $ext] || ![string is double -strict $est] || $est <= 0} {
        return "$what: extracted $ext fF against an estimate of $est fF"
    }
    set r [expr {$ext / $est}]
    if {$r >= $lo && $r <= $hi} { return "" }
    return [format "%s: ratio %.3f %s %s (extracted %.2f fF, estimate %.2f fF)" $what $r \
        [expr {$r < $lo ? "under" : "over"}] [expr {$r < $lo ? $lo : $hi}] $ext $est]
}

# The extracted netlist against the estimate: result lines, the verdict first.
proc sign::cap_compare {netlist est} {
    variable cap_limits
    set s [cap_sums $netlist [dict get $est aliases]]
    set ext [dict get $s nets]
    set lines [list "caps_limits net [dict get $cap_limits net] total [dict get $cap_limits total]" \
        "caps_cards [dict get $s cards]"]
    set why {}
    if {[dict get $s cards] == 0} { lappend why "no C card in subckt ota" }
    lappend lines [format "caps_total extracted %.4f estimate %.4f ratio %.4f" [dict get $s total] \
        [dict get $est total] [expr {[dict get $s total] / [dict get $est total]}]]
    set w [cap_outside total total [dict get $s total] [dict get $est total]]
    if {$w ne ""} { lappend why $w }
    set enets [dict get $est nets]
    foreach nm [lsort -command [list apply {{d a b} {
            expr {[dict get $d $b] < [dict get $d $a] ? -1 : [dict get $d $b] > [dict get $d $a]}}} $enets] \
            [dict keys $enets]] {
        # a net the layout has no label for cannot be found by name: it counts in the total
        if {[string match unnamed_* $nm]} continue
        set e [dict get $enets $nm]
        set x [expr {[dict exists $ext $nm] ? [dict get $ext $nm] : 0.0}]
        lappend lines [format "caps_net %s extracted %.4f estimate %.4f ratio %.4f" $nm $x $e [expr {$x / $e}]]
        set w [cap_outside net $nm $x $e]
        if {$w ne ""} { lappend why $w }
    }
    dict for {nm x} $ext {
        # Magic's own names for unlabelled nets carry a '#'
        if {![dict exists $enets $nm] && [string first # $nm] < 0} {
            lappend why [format "%s: a net of the extraction (%.2f fF) the layout's estimate has not" $nm $x]
        }
    }
    set lines [linsert $lines 0 "caps [expr {[llength $why] ? "fail" : "pass"}]"]
    foreach w $why { lappend lines "reason: caps $w" }
    return $lines
}

# The estimate for a layout: pex_cap.py on its GDS (about 3 s of one core for the OTA).
proc sign::cap_estimate {gds file} {
    set kit [ilma::kit]
    set log [file rootname $file].log
    set rc [run $log [python] [ilma::root ota pex_cap.py] $gds --top ota \
        --tech [file join $kit libs.tech magic ihp-sg13g2-extract.tech] --out $file]
    if {$rc != 0 || ![file exists $file]} {
        error "pex_cap.py exit $rc: [lindex [split [string trim [ilma::slurp $log]] \n] end]"
    }
    return $file
}

# The extraction step: Magic's RC extraction of the top (ota/ota_pex.tcl), the pins in the
# schematic's order, its capacitance against the layout's estimate, an operating point.
# Options (the flow's by default; the case tests give a copy of the script and folders of
# their own): -script, -out (netlist), -result, -log, -env (Magic's environment),
# -estimate (pex_cap.py's file), -gds (the layout it is made from; "" reads an existing
# estimate of the same layout instead), -oprun (the run folder's name for the operating
# point).
proc sign::pex {args} {
    set o [dict merge [dict create -script [ilma::root ota ota_pex.tcl] \
        -out [ilma::root build ota ota_pex.spice] -result [ilma::root build ota pex.txt] \
        -log [ilma::root build run layout_main pex_magic.log] -env {} \
        -estimate [ilma::root build ota pex_cap.txt] -gds [ilma::root build ota ota.gds] \
        -oprun layout_pex_op] $args]
    dict with o {}
    set kit [ilma::kit]
    set res ${-result}
    set out ${-out}
    file delete -force $out
    set t0 [clock milliseconds]
    magic ${-script} ${-log} [concat [list ILMA_PEX $out] ${-env}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines {}
    if {![file exists $out]} {
        sign::result $res [list "pex fail" "reason: no netlist, see ${-log}"]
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
        sign::result $res [list "pex fail" "reason: no .subckt ota in $out"]
        return
    }
    if {$got ne $want} {
        if {[catch {pex_wrap $txt $got $want} t2]} {
            sign::result $res [list "pex fail" "reason: $t2"]
            return
        }
        set txt $t2
        ilma::write $out $txt
        lappend lines "pin_order reordered: extracted ($got) -> schematic ($want)"
    } else {
        lappend lines "pin_order $got"
    }
    # the layout the extraction read (its first line) against the one the flow drew and
    # signed off in build/ota: an extraction of any other is no extraction of this design
    set drawn [ota::drawn_mag]
    if {[catch {dict get [ota::pex_made_from $txt] mag} read]} { set read none }
    lappend lines "layout_read $read" "layout_drawn $drawn"
    set laysame [expr {$read eq $drawn}]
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
    regexp {extract_warnings (\d+)} [ilma::slurp ${-log}] -> nwarn
    lappend lines "devices $ndev cap_cmim $nmim resistors $nres capacitors $ncap extract_warnings $nwarn" \
        "net_cmfb [expr {$hascmfb ? "yes" : "no"}]" "seconds $dt"
    # the capacitance against the layout's own estimate
    set t1 [clock milliseconds]
    if {[catch {
        if {${-gds} ne ""} { cap_estimate ${-gds} ${-estimate} }
        set capl [cap_compare $txt [cap_estimate_read ${-estimate}]]
    } e]} {
        set capl [list "caps fail" "reason: caps [lindex [split $e \n] 0]"]
    }
    set capok [expr {[lindex $capl 0] eq "caps pass"}]
    lappend lines {*}$capl "caps_estimate ${-estimate}" \
        "caps_seconds [expr {([clock milliseconds] - $t1) / 1000.0}]"
    # proof that it simulates: an operating point with the kit's models
    set run [ilma::rundir ${-oprun}]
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
        sign::result $res [linsert $lines 0 "pex fail"]
        return
    }
    set r [ilma::results [file join $run op.txt]]
    set ok 1
    dict for {k v} $r {
        if {![string is double -strict $v]} { set ok 0 }
        lappend lines "$k $v"
    }
    if {[dict size $r] < 5} { set ok 0 }
    lappend lines "op_seconds [expr {([clock milliseconds] - $t1) / 1000.0}]"
    lappend lines "pex_op [expr {$ok ? "ok" : "fail"}]"
    if {!$hascmfb} { lappend lines "reason: no net cmfb in subckt ota" }
    if {!$laysame} { lappend lines "reason: the extraction read another layout than build/ota's (layout_read $read)" }
    set pass [expr {$ok && $hascmfb && $capok && $laysame}]
    sign::result $res [linsert $lines 0 "pex [expr {$pass ? "pass" : "fail"}]" "netlist $out"]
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

# ---------------------------------------------------------------- gate
# Why one result file fails its gate, "" when it passes. Every term is read on its own:
# DRC a count of 0, the word pass, every deck of drc_decks run and no reason line; LVS
# match with no reason line; the ring check pass overall, for each cell it names, with
# no ring open, and its self test; the extraction pass with an operating point, made from
# the layout drawn in build/ota (not another), and its capacitance within
# sign::cap_limits of the layout's estimate, total and every net; a fault caught.
proc sign::why_fails {f} {
    if {![file exists $f]} { return "missing" }
    set t [ilma::slurp $f]
    switch -glob -- [file tail $f] {
        drc.txt - drc_*.txt {
            if {![regexp -line {^drc_count 0$} $t]} { return "drc_count [expr {[regexp -line {^drc_count (\S+)} $t -> n] ? $n : "none"}]" }
            if {![regexp -line {^drc pass$} $t]} { return "not drc pass" }
            if {![regexp -line {^decks (.*)$} $t -> ran]} { return "no decks line: which of the kit's decks ran is unknown" }
            foreach d $::sign::drc_decks {
                if {$d ni $ran} { return "deck $d did not run" }
            }
            if {[regexp -line {^reason: (.*)$} $t -> r]} { return "reason: $r" }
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
            if {![regexp -line {^pex pass$} $t]} {
                return "not pex pass[expr {[regexp -line {^reason: (.*)$} $t -> r] ? " ($r)" : ""}]"
            }
            if {![regexp -line {^pex_op ok$} $t]} { return "no operating point" }
            if {![regexp -line {^layout_read ([0-9a-f]{64})$} $t -> lr] || ![regexp -line {^layout_drawn ([0-9a-f]{64})$} $t -> ld]} {
                return "no layout_read or layout_drawn line"
            }
            if {$lr ne $ld} { return "the extraction read another layout than the one drawn" }
            # the capacitance held again from its figures, against the limits of this file
            # (not those the result file says)
            if {![regexp -line {^caps_cards ([0-9]+)$} $t -> nc] || $nc == 0} { return "no C card" }
            set ntot 0
            set nnet 0
            foreach {- kind what ext est} [regexp -all -line -inline \
                    {^caps_(total|net) ?(\S*) extracted (\S+) estimate (\S+) ratio \S+$} $t] {
                if {$kind eq "total"} { incr ntot; set what total } else { incr nnet }
                set w [cap_outside $kind $what $ext $est]
                if {$w ne ""} { return "caps $w" }
            }
            if {$ntot != 1 || $nnet == 0} { return "caps: $ntot total and $nnet net comparisons" }
            if {![regexp -line {^caps pass$} $t]} { return "not caps pass" }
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
        check  { check [lrange $argv 1 end] }
        default { error "unknown step \"$cmd\"; usage: signoff.tcl layout|drc ?CELL?|lvs ?CELL?|ring|pex|png|check FILE..." }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main signoff.tcl { sign::main $::argv }
}
