# Planted faults are patches on copies of the sources (tcl/ilma/plant.tcl,
# tests/cases/faults/*.patch, tests/faults.tcl), never switches of the product: each
# patch says so in its first line and applies to today's sources; the product's scripts
# read no setting that could put a faulty circuit into their own results (the case
# ../shared/cases/c-fault-env: the OTA's dc bench with ILMA_FAULT=cmfb_open in the
# environment gives the plain run's figures); no product script takes a fault option.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here faults.tcl]

# --- the patches ------------------------------------------------------------------------
ilma::test "planted faults: one patch for every fault tests/faults.tcl plants, each marked a deliberate test bug" {
    set names [ilma::plant::names]
    ilma::expect {[lsort $faults::kinds] eq $names} "patches [join $names {, }]; faults.tcl plants [join [lsort $faults::kinds] {, }]"
    foreach n $names {
        set a [ilma::plant::about $n]
        ilma::expect {[string match "$ilma::plant::mark: $n,*" $a]} "$n.patch opens with: [lindex [split $a \n] 0]"
    }
}
ilma::test "planted faults: every patch applies to today's sources, on a copy, and leaves the repository alone" {
    set before [exec sha256sum {*}[lmap f [ilma::plant::Sources] {ilma::root $f}]]
    foreach n [ilma::plant::names] {
        set tree [ilma::plant::patched $n test_faults_$n]
        ilma::expect {[file exists $tree/PLANTED.txt] && [string match "*/build/plant/test_faults_$n" $tree]} "$n: $tree"
        # the patch changed the copy, not nothing
        set diff 0
        foreach f [ilma::plant::Sources] {
            if {[file exists $tree/$f] && [ilma::slurp $tree/$f] ne [ilma::slurp [ilma::root $f]]} { incr diff }
        }
        ilma::expect {$diff > 0} "$n: the copy is the repository's sources"
        file delete -force $tree
    }
    ilma::expect {[exec sha256sum {*}[lmap f [ilma::plant::Sources] {ilma::root $f}]] eq $before} "a patch touched the repository"
}
ilma::test "planted faults: a patch without the mark, or one that no longer applies, is refused in one line" {
    set dir [ilma::rundir test_faults_refused]
    set p [ilma::slurp [ilma::plant::patchfile open]]
    # the mark gone
    set f [file join $dir nomark.patch]
    ilma::write $f [regsub {^# DELIBERATE TEST BUG} $p {# a patch}]
    set rc [catch {ilma::plant::patched $f test_faults_nomark} msg]
    ilma::expect {$rc && [string match "*first line must say*" $msg] && [llength [split $msg \n]] == 1} $msg
    # a hunk whose context is gone from the sources
    set f [file join $dir stale.patch]
    ilma::write $f [string map {{proc lay::track_to_trunks} {proc lay::no_such_procedure}} $p]
    set rc [catch {ilma::plant::patched $f test_faults_stale} msg]
    ilma::expect {$rc && [string match "stale.patch no longer applies to the sources*" $msg] && [llength [split $msg \n]] == 1} $msg
}

# --- no switch in the product -------------------------------------------------------------
# The settings the product's scripts read, each with why it cannot turn a result into a
# faulty circuit's: where the tools are, a name for a test's repeat, an input folder whose
# output must be named, a run folder kept.
set allowed {
    PDK          "the kit's name: ILMA's own or nokit"
    PDK_ROOT     "where the kits lie"
    PYTHON_EXE   "the Python with KLayout's module, for the kit's decks"
    XSCHEM_USER_LIBRARY_PATH "set for xschem, never read"
    ILMA_TAG     "renames a bench's run folder and result, of the committed circuit, apart from the flow's"
    ILMA_RES     "the OTA datasheet's input folder; the sheet then goes to a named OUT, never the committed one"
    ILMA_KEEP    "keeps a plot's run folder"
    ILMA_DECK_ONLY "ota_bench.tcl writes the deck in a folder of its own and prints its fingerprint, never a result"
    ILMA_RUN     "ota_pex.tcl: its scratch folder"
    ILMA_PEX     "ota_pex.tcl: where its netlist goes (of build/ota's layout, whose print it carries)"
}
proc product_files {} {
    set out {}
    foreach d {ota loop dsm devices spec tcl} {
        foreach f [glob -nocomplain -directory [ilma::root $d] -type f *.tcl *.py *.mk */*.tcl] { lappend out $f }
    }
    lappend out [ilma::root Makefile]
    return $out
}
ilma::test "no switch in the product: every environment setting its scripts read is a named, harmless one" {
    set bad {}
    foreach f [product_files] {
        set t [ilma::slurp $f]
        set names {}
        foreach {- n} [regexp -all -inline {::env\((\w+)\)} $t] { lappend names $n }
        foreach {n} [regexp -all -inline {\mILMA_[A-Z_]+} $t] { lappend names $n }
        foreach n [lsort -unique $names] {
            if {![dict exists $::allowed $n]} { lappend bad "[string range $f [string length [ilma::root]]+1 end]: $n" }
        }
    }
    ilma::expect {![llength $bad]} "settings read by the product that may plant a fault: [join $bad {; }]"
}
ilma::test "no switch in the product: no script takes a fault option" {
    foreach {script args} {
        {dsm dsm_sch.tcl}   {-out X -fault cint}
        {ota ota_sch.tcl}   {-out X -fault cmfb_open}
        {loop beh_run.tcl}  {-cycles 4 -amp -6 -bin 13 -n 4096 -noiseless -out X -gain1 1.1}
        {ota signoff.tcl}   {fault open}
    } {
        set rc [catch {exec tclsh [ilma::root {*}$script] {*}[string map [list X [ilma::rundir test_faults_opt]] $args] 2>@1} msg]
        regsub {\nchild process exited abnormally$} $msg "" msg
        ilma::expect {$rc && [llength [split [string trim $msg] \n]] == 1 && [regexp {unknown (option|step)|usage: } $msg]} "[lindex $script end] $args: $msg"
    }
    # and no layout script draws one: the fault keys of the block are gone
    foreach f {lay_lib.tcl ota_layout.tcl ota_top_layout.tcl} {
        ilma::expect {![regexp {missize|spacing|\$fopen|lay::fault} [ilma::slurp [ilma::root ota $f]]]} "ota/$f still knows a planted fault"
    }
}

# The case c-fault-env: the OTA's dc bench at tt on the schematic view, plainly and with
# every name of a planted fault the product once read in the environment; the second
# run's figures equal the first's. Run in a clean copy of the sources, so the flow's own
# results are not rewritten while other tests read them.
ilma::test "c-fault-env: the dc bench with ILMA_FAULT=cmfb_open (and the other old fault settings) gives the plain run's figures" {
    ilma::kit
    set tree [ilma::plant::copy test_faults_env]
    set res [file join $tree build ota res ota_dc_tt_sch.txt]
    exec tclsh [file join $tree ota ota_bench.tcl] dc tt sch >@ stdout 2>@ stderr
    set plain [ilma::slurp $res]
    # a table with the cascodes at the kit minimum, as ILMA_SIZES once took it
    set lcas [ilma::plant::patched lcas test_faults_env_lcas]
    foreach ev [list {ILMA_FAULT cmfb_open} {ILMA_FAULT open} \
                     [list ILMA_SIZES [file join $lcas ota ota_sizes.csv]] \
                     [list ILMA_BEH_PARAMS [file join $lcas loop beh_params.csv]] \
                     [list ILMA_OUT [file join $tree build run elsewhere]]] {
        file delete $res
        exec env {*}[join $ev =] tclsh [file join $tree ota ota_bench.tcl] dc tt sch >@ stdout 2>@ stderr
        set again [ilma::slurp $res]
        ilma::expect {$again eq $plain} "with [join $ev =]: the dc bench's figures changed: [lrange [split $again \n] 0 2] against [lrange [split $plain \n] 0 2]"
    }
    # the figures are the circuit's: vocm held near 1.65 V, not railed
    set r [ilma::results $res]
    ilma::expect {abs([dict get $r vocm_meas] - 1.65) < 0.05 && [dict get $r ivdd] > 2e-5} "dc figures: vocm [dict get $r vocm_meas], ivdd [dict get $r ivdd]"
}
