# A first hour with the project, tried as a new user would: scripts run by hand with a
# mistake in them. Each mistake must come back as one line on stderr that says what was
# wrong and what would have been right (the valid names, or the file, line and column of
# a damaged row), never a Tcl stack trace; and `make test` must leave every committed
# file as it found it.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_files.tcl]
source [file join $here .. ota ota_datasheet.tcl]
ilma::spec::load

set run [ilma::root build run first_hour_cases]
file delete -force $run
file mkdir $run

# Runs a script as a user would (tclsh FILE ARGS, with env overrides); returns a dict:
# code (exit code), out (stdout), err (stderr).
proc user {env script args} {
    set saved {}
    foreach {k v} $env {
        lappend saved $k [expr {[info exists ::env($k)] ? $::env($k) : "-"}]
        set ::env($k) $v
    }
    set errf [file join $::run stderr.txt]
    set rc [catch {exec tclsh [ilma::root {*}$script] {*}$args 2> $errf} out opts]
    foreach {k v} $saved {
        if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "not run: $out"}]
    }
    return [dict create code $code out $out err [ilma::slurp $errf]]
}

# The mistake's line: exit 1, exactly one line on stderr, no trace. Returns the line.
proc one_line {r} {
    dict with r {}
    ilma::expect {$code == 1} "exit code $code (stderr: $err)"
    ilma::expect {![regexp {while executing|invoked from within|\(procedure} $err$out]} "a stack trace: $err"
    set line [string trimright $err \n]
    ilma::expect {$line ne "" && [string first \n $line] < 0} "not one line on stderr: $err"
    return $line
}

# A copy of a committed CSV with one line replaced (LINE counts physical lines of the
# copy); a comment line goes first, so the reader must count lines, not rows.
proc damaged {src name line text} {
    set lines [linsert [split [string trimright [ilma::slurp $src] \n] \n] 0 "# a damaged copy for tests/test_firsthour.tcl"]
    lset lines [expr {$line - 1}] $text
    return [ilma::write [file join $::run $name] "[join $lines \n]\n"]
}
# the physical line of a device's row in such a copy
proc sizes_line {dev} {
    set n 1
    foreach l [split [ilma::slurp [ilma::root ota ota_sizes.csv]] \n] {
        incr n
        if {[lindex [split $l ,] 1] eq $dev} { return $n }
    }
    error "no $dev in ota/ota_sizes.csv"
}
proc sizes_row {dev} {
    foreach l [split [ilma::slurp [ilma::root ota ota_sizes.csv]] \n] {
        if {[lindex [split $l ,] 1] eq $dev} { return [split $l ,] }
    }
}

# --- the bench's names ---------------------------------------------------------------
ilma::test "first hour: an unknown bench gives one line naming the eleven benches" {
    set l [one_line [user {} {ota ota_bench.tcl} nosuch tt sch]]
    ilma::expect {$l eq {ota_bench.tcl: unknown bench "nosuch"; the benches are ac, dc, loop, tran, mc, swing, slew, noise, psrr, cmfb, cmloop}} $l
}
ilma::test "first hour: an unknown corner gives one line naming every corner of spec/spec.tcl" {
    set l [one_line [user {} {ota ota_bench.tcl} ac nowhere sch]]
    set want "ota_bench.tcl: spec: unknown corner \"nowhere\"; the table's corners are [join [ilma::spec::corners full] {, }]"
    ilma::expect {$l eq $want} $l
    ilma::expect {[llength [ilma::spec::corners full]] == 7} "the table's corners: [ilma::spec::corners full]"
}
ilma::test "first hour: an unknown view gives one line naming the views a bench runs" {
    set l [one_line [user {} {ota ota_bench.tcl} ac tt nosuch]]
    set want "ota_bench.tcl: unknown view \"nosuch\"; this bench runs sch, pex and beh (the spec's views are [join [ilma::spec::views] {, }])"
    ilma::expect {$l eq $want} $l
    # a view of the spec table that no bench runs
    set l [one_line [user {} {ota ota_bench.tcl} noise tt mc]]
    ilma::expect {$l eq {ota_bench.tcl: view "mc" is not a transistor bench's; this bench runs sch and pex only}} $l
}

# --- damaged size tables -------------------------------------------------------------
ilma::test "first hour: a size table with a non-number names the file, the line and the column (ota_bench)" {
    set n [sizes_line M5]
    set row [sizes_row M5]
    # the damaged table in a copy of the sources, whose own bench reads it
    set tree [ilma::plant::edited first_hour_sizes "ota/ota_sizes.csv with a non-number in M5's l" [list apply {{n row root} {
        set src [ilma::root ota ota_sizes.csv]
        set lines [linsert [split [string trimright [ilma::slurp $src] \n] \n] 0 "# a damaged copy for tests/test_firsthour.tcl"]
        lset lines [expr {$n - 1}] [join [lreplace $row 4 4 1.8x] ,]
        ilma::write [file join $root ota ota_sizes.csv] "[join $lines \n]\n"
    }} $n $row]]
    set bad [file join $tree ota ota_sizes.csv]
    set r [catch {exec tclsh [file join $tree ota ota_bench.tcl] ac tt sch 2> [file join $::run stderr.txt]} out opts]
    set l [one_line [dict create code [expr {$r ? [lindex [dict get $opts -errorcode] end] : 0}] out $out err [ilma::slurp [file join $::run stderr.txt]]]]
    ilma::expect {$l eq "ota_bench.tcl: $bad:$n: column l: \"1.8x\" is not a number"} $l
    ilma::expect {$n == 8} "M5 is on line $n of the damaged copy, not 8"
    ilma::expect {[lindex $row 0] eq "ota_core"} "M5's row: $row"
}
ilma::test "first hour: a short row names the file, the line and the count of fields (ota_sch.tcl)" {
    set n [sizes_line M9]
    set bad [damaged [ilma::root ota ota_sizes.csv] sizes_short.csv $n [join [lrange [sizes_row M9] 0 end-1] ,]]
    set sch [file join $::run short.sch]
    set l [one_line [user {} {ota ota_sch.tcl} $sch $bad]]
    ilma::expect {$l eq "ota_sch.tcl: $bad:$n: 11 fields where the header has 12 (cell,dev,model,w,l,nf,m,d,g,s,b,role)"} $l
    ilma::expect {![file exists $sch]} "a schematic was written from a damaged table"
}
ilma::test "first hour: an unknown model and an empty net name their column (ota_sch.tcl)" {
    set n [sizes_line M3]
    set bad [damaged [ilma::root ota ota_sizes.csv] sizes_model.csv $n [join [lreplace [sizes_row M3] 2 2 sg13_lv_nmos] ,]]
    set l [one_line [user {} {ota ota_sch.tcl} [file join $::run model.sch] $bad]]
    ilma::expect {$l eq "ota_sch.tcl: $bad:$n: column model: \"sg13_lv_nmos\" is not one of sg13_hv_nmos, sg13_hv_pmos, cap_cmim"} $l
    set n [sizes_line M10]
    set bad [damaged [ilma::root ota ota_sizes.csv] sizes_net.csv $n [join [lreplace [sizes_row M10] 8 8 {}] ,]]
    set l [one_line [user {} {ota ota_sch.tcl} [file join $::run net.sch] $bad]]
    ilma::expect {$l eq "ota_sch.tcl: $bad:$n: column g: the net is empty"} $l
}
ilma::test "first hour: a bench parameter that is not a number names the file, the line and the column" {
    # ota_params.csv is read from ota/ only; its reader is held here directly
    set bad [damaged [ilma::root ota ota_params.csv] params_bad.csv 5 "cl,1pF,load"]
    ilma::expect {[catch {ota::params $bad} m]} "a damaged parameter was read"
    ilma::expect {$m eq "$bad:5: column value: \"1pF\" is not a number"} $m
    ilma::expect {[llength [ota::params]] > 0 && [llength [ota::cell_rows ota_core]] == 11} "the committed tables must read clean"
}

# --- options --------------------------------------------------------------------------
ilma::test "first hour: spec/check.tcl with a bad option gives one line naming the options" {
    set l [one_line [user {} {spec check.tcl} -bogus]]
    ilma::expect {$l eq {check.tcl: unknown option "-bogus"; usage: check.tcl ?-spec FILE? ?-meas DIR? ?-report FILE? ?-release? | -corners short|full}} $l
    set l [one_line [user {} {spec check.tcl} -corners nosuch]]
    ilma::expect {$l eq {check.tcl: unknown form "nosuch"; the forms are short, full}} $l
}
ilma::test "first hour: every other script's usage mistake is one line that starts with its name" {
    foreach {script args want} {
        {ota ota_size.tcl}     {-x}         {ota_size.tcl: usage: tclsh ota/ota_size.tcl ?-out DIR? (got: -x)}
        {ota ota_tb.tcl}       {-x}         {ota_tb.tcl: usage: tclsh ota/ota_tb.tcl ?-out DIR? (got: -x)}
        {tests faults.tcl}     {nosuch}     {faults.tcl: unknown fault "nosuch"; the planted faults are lcas, cmfb_open_sch, spacing, missize, open, short, cmfb_open, cint_sch, beh_gain1}
        {ota signoff.tcl}      {nosuch}     {signoff.tcl: unknown step "nosuch"; usage: signoff.tcl layout|drc ?CELL?|lvs ?CELL?|ring|pex|png|check FILE...}
        {ota signoff.tcl}      {fault x}    {signoff.tcl: unknown step "fault"; usage: signoff.tcl layout|drc ?CELL?|lvs ?CELL?|ring|pex|png|check FILE...}
        {ota ota_datasheet.tcl} {a b}       {ota_datasheet.tcl: usage: tclsh ota/ota_datasheet.tcl ?OUT? (got: a b)}
        {tcl xschem_netlist.tcl} {}         {xschem_netlist.tcl: usage: tclsh tcl/xschem_netlist.tcl SCH OUTDIR ?spice|lvs|bench? (got: )}
        {tcl layout_plot.tcl}  {}           {layout_plot.tcl: usage: tclsh tcl/layout_plot.tcl MAGDIR CELL OUT.png ?WIDTH_PX? (got: )}
    } {
        set l [one_line [user {} $script {*}$args]]
        ilma::expect {$l eq $want} "[lindex $script end] $args: $l"
    }
}

# --- the committed datasheet comes from a complete full-form build only ------------------
ilma::test "datasheet: the full form's Monte Carlo count is the Makefile's, 300" {
    ilma::expect {[ds::full_runs] == 300} "MC_RUNS of FORM=full: [ds::full_runs]"
    set mk [ilma::write [file join $::run Makefile.nofull] "MC_RUNS := 300\n"]
    ilma::expect {[catch {ds::full_runs $mk} m] && [string match "*no MC_RUNS for FORM=full*" $m]} $m
}
# (the datasheet's refusal of a short or partial build: tests/test_datasheet.tcl)

# --- make test leaves the committed files alone ---------------------------------------
# make test lists every tracked file's checksum before the short flow; tests/run.tcl
# -tracked holds the list after the last test. The gate itself, on a folder of its own:
ilma::test "make test: the tracked-file gate names a changed and a removed file, passes an untouched tree" {
    set d [ilma::rundir first_hour_tracked]
    foreach f {a.txt b.txt c.txt} { ilma::write $d/$f "$f\n" }
    set back [pwd]; cd $d
    exec sha256sum a.txt b.txt c.txt > $d/list.sha
    cd $back
    ilma::expect {[ilma::tracked_changes $d/list.sha $d] eq ""} "untouched: [ilma::tracked_changes $d/list.sha $d]"
    # the same bytes written again are no change
    ilma::write $d/a.txt "a.txt\n"
    ilma::expect {[ilma::tracked_changes $d/list.sha $d] eq ""} "rewritten alike"
    ilma::write $d/b.txt "b.txt \n"
    file delete $d/c.txt
    set ch [ilma::tracked_changes $d/list.sha $d]
    ilma::expect {$ch eq {b.txt {c.txt (gone)}}} "changed: $ch"
    ilma::expect {[catch {ilma::tracked_changes $d/none.sha $d} m] && [string match "*run make test*" $m]} "no list: $m"
}
