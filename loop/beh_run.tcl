#!/usr/bin/env tclsh
# Runs the behavioural view of the loop (loop/loop_tb_beh.sch around loop/dsm_beh.sch)
# for a number of clock cycles in ngspice and writes what loop::run returns:
#   tclsh loop/beh_run.tcl -cycles N -amp A_dBFS -bin K -n NFFT (-seed S | -noiseless)
#                          -out DIR ?-params FILE? ?-sizes FILE?
#                          ?-noisescale F? ?-view beh|sch? ?-corner C?
#   DIR/bits.txt    one +1/-1 a cycle: the bit the DAC uses in phi2 of that cycle
#   DIR/states.txt  "x1 x2" a cycle (differential V) at the phi1e-falling instant, the
#                   instant loop::run's x1 x2 stand for
#   DIR/noise.txt   "s1 o1 o2" a cycle: the samples the run used (with -seed)
#   DIR/run.txt     key value: cycles, seconds, points, ..., deck (the fingerprint of
#                   what the record simulated: its deck, .spiceinit and noise files,
#                   ilma::deck_print)
# The input is u(t) = A vref sin(2 pi K t / (NFFT T)), A from dBFS (loop::beh_stimulus).
# -seed S draws kT/C and OTA noise (loop/beh_noise.tcl) times -noisescale (default 1);
# -params/-sizes take other beh_params.csv / loop_sizes.csv files. The drawings are the
# committed ones: a planted fault is a copy of the sources (tcl/ilma/plant.tcl) whose
# own runner draws it.
# -view sch runs the transistor view instead (dsm/dsm_tb_tran.sch around dsm/dsm.sch)
# at the spec table's corner C (default tt), with the same stimulus, noise samples and
# sampling instants. Its run.txt adds the supply's and the references' average currents over the record.
# -package keeps the bond wire's inductance on the references (dsm/dsm_sizes.csv ref_l);
# without it the records see the package's resistance only.
#
# Other uses (make's loop/beh.mk):
#   tclsh loop/beh_run.tcl -compare DIR   runs loop::run on DIR's stimulus, files and
#       noise, writes DIR/compare.txt (both SNDRs from loop/spectrum.py over the last
#       NFFT cycles, the state agreement) and prints it on one line
#   tclsh loop/beh_run.tcl -summary DIR   the table of every DIR/*/compare.txt
#   tclsh loop/beh_run.tcl -bench DIR     the behavioural view's and the Tcl loop's time
#       for 4096 and 65536 cycles
#   tclsh loop/beh_run.tcl -deck ARGS...  the fingerprint the record ARGS would write
#       into its run.txt, without simulating: its deck and noise files go to a folder
#       of their own (build/run/deck_*), nothing to the record's (the committed
#       datasheets' records tables are held against it, ilma::records)
#
# The bench is netlisted by xschem into its own run folder build/run/<view>_<DIR's parent>_<DIR's name>;
# this script adds the .param lines (every row of both files, then the view's derived
# values), the analysis and the control script. The transient's step is limited to T/16
# (a count per cycle, never a time limit), gear integration (trapezoidal rings on the
# switches' stiff RC and misses a decision now and then at the default tolerance); with
# interp the output holds four points a cycle: at the phi1e falling instant (the states)
# and T/4 later, in phi2 (the bit the DAC uses).
source [file join [file dirname [file normalize [info script]]] beh_model.tcl]

namespace eval behrun {
    variable usage "usage: tclsh loop/beh_run.tcl -cycles N -amp A_dBFS -bin K -n NFFT (-seed S | -noiseless) -out DIR ?-params FILE? ?-sizes FILE? ?-noisescale F? ?-view beh|sch? ?-corner C?, or -compare DIR, -summary DIR, -bench DIR, or -deck followed by a record's options"
    # parameter names ngspice reads as its own functions or constants: such a row of the
    # files cannot become a .param line (none is used by the schematics)
    variable reserved {ln log log10 exp sqrt sin cos tan asin acos atan sinh cosh tanh abs
        pow pwr min max int floor ceil sgn u db pi e temp hertz time gauss agauss aunif unif}
}

proc behrun::args {argv} {
    variable usage
    set o [dict create noisescale 1.0 params "" sizes "" view beh corner tt package 0 settings records]
    set known {-cycles -amp -bin -n -seed -noiseless -out -params -sizes -noisescale -view -corner -package -settings}
    while {[llength $argv]} {
        set argv [lassign $argv k]
        if {$k ni $known} { error "unknown option \"$k\"; the options are [join $known {, }]. $usage" }
        if {$k eq "-noiseless"} { dict set o noiseless 1; continue }
        if {$k eq "-package"} { dict set o package 1; continue }
        if {![llength $argv]} { error "$k needs a value. $usage" }
        set argv [lassign $argv v]
        dict set o [string range $k 1 end] $v
    }
    foreach k {cycles amp bin n out} {
        if {![dict exists $o $k]} { error "-$k is missing. $usage" }
    }
    if {[dict exists $o seed] == [dict exists $o noiseless]} { error "give one of -seed S and -noiseless. $usage" }
    foreach k {cycles n} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} { error "-$k \"$v\" is not a count of 1 or more" }
    }
    set b [dict get $o bin]
    if {![string is integer -strict $b] || $b < 0 || $b >= [dict get $o n] / 2} { error "-bin \"$b\" is not a whole bin from 0 to NFFT/2 - 1 ([dict get $o n] / 2 - 1)" }
    foreach k {amp noisescale} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || abs($v) == inf} { error "-$k \"$v\" is not a number" }
    }
    if {[dict get $o amp] > 6} { error "-amp [dict get $o amp] dBFS: the input would be twice the reference" }
    if {[dict get $o noisescale] < 0} { error "-noisescale [dict get $o noisescale] is not a positive factor" }
    if {[dict exists $o seed]} { Seedcheck [dict get $o seed] }
    if {[dict get $o view] ni {beh sch}} { error "-view \"[dict get $o view]\": the views are beh, sch" }
    if {[dict get $o settings] ni [dict keys $loop::sch_settings]} { error "-settings \"[dict get $o settings]\": the settings are [join [dict keys $loop::sch_settings] {, }]" }
    if {[dict get $o view] eq "beh" && [dict get $o corner] ne "tt"} {
        error "-corner belongs to -view sch (the behavioural view is the typical loop's)"
    }
    ilma::spec::corner [dict get $o corner]
    foreach k {params sizes} {
        set f [dict get $o $k]
        if {$f ne "" && ![file readable $f]} { error "-$k $f: no such file" }
    }
    return $o
}
proc behrun::Seedcheck {s} {
    if {![string is integer -strict $s] || $s < 0} { error "-seed \"$s\" is not a whole number of 0 or more" }
}

# The run folder of a record: named by the output folder and its parent, so that two
# records of one flow never share one (build/dsm/agree/sch and build/dsm/head/sch).
proc behrun::Runname {o} {
    set out [file normalize [dict get $o out]]
    return [dict get $o view]_[regsub -all {[^A-Za-z0-9_.-]} [file tail [file dirname $out]]_[file tail $out] _]
}

# The files the simulator reads in a record's run folder: the deck (with the netlist), the
# .spiceinit (the kit's models and the view's OSDI files, named by their sources' hash)
# and the noise samples. A record's fingerprint is theirs (ilma::deck_print).
proc behrun::Print {dir {top {}}} {
    ilma::deck_print $dir {beh.cir .spiceinit nz_s1.txt nz_o1.txt nz_o2.txt} $top
}

# The fingerprint of what the record in folder out simulated: its run.txt's deck, or,
# for a record run before run.txt held one, that of the files in its run folder (named
# in run.txt; the clone it ran in is its <root>); "not run" when neither is there.
proc behrun::record_print {out} {
    set f [file join $out run.txt]
    if {![file exists $f]} { return "not run" }
    set r [ilma::results $f]
    if {[dict exists $r deck]} { return [dict get $r deck] }
    if {![dict exists $r rundir] || ![file exists [file join [dict get $r rundir] beh.cir]]} { return "not run" }
    set d [dict get $r rundir]
    Print $d [file dirname [file dirname [file dirname $d]]]
}

# One set of noise samples a process: the records of a page share their seed and length.
proc behrun::Noise {seed n params} {
    variable noisememo
    set k [list $seed $n $params]
    if {![info exists noisememo] || ![dict exists $noisememo $k]} { dict set noisememo $k [loop::noise_samples $seed $n $params] }
    return [dict get $noisememo $k]
}

# Writes a record's deck, its .spiceinit and its noise files into dir (nothing into the
# record's own folder); returns what the run's reading needs: sizes N T ts step noise.
proc behrun::Prepare {o argv dir} {
    variable reserved
    set sizes [loop::sizes [dict get $o sizes]]
    set beh [loop::beh_params [dict get $o params]]
    set vals [loop::beh_values $sizes $beh]
    set N [dict get $o cycles]
    set T [dict get $sizes t_period]
    set ts [dict get $vals beh_tsample]
    set stim [loop::beh_stimulus $sizes [dict get $o amp] [dict get $o bin] [dict get $o n]]
    dict set vals beh_amp [dict get $stim amp]
    dict set vals beh_fin [expr {[dict get $o bin] / ([dict get $o n] * $T)}]

    set osdi [loop::beh_osdi]
    set view [dict get $o view]
    ilma::spiceinit $dir $osdi
    if {$view eq "beh"} {
        set net [ilma::xschem [ilma::root loop loop_tb_beh.sch] $dir bench]
    } else {
        set net [ilma::xschem [ilma::root dsm dsm_tb_tran.sch] $dir bench]
    }

    # noise: the same samples go to the deck's files and to the record's noise.txt
    set noise ""
    if {[dict exists $o seed]} {
        set noise [Noise [dict get $o seed] $N [loop::noise_params $sizes $beh [dict get $o noisescale]]]
    }
    loop::noise_write $dir $noise $T $N

    # the deck: parameters, the bench, the analysis
    set par "* parameters: [file tail [expr {[dict get $o sizes] eq {} ? {loop_sizes.csv} : [dict get $o sizes]}]], [file tail [expr {[dict get $o params] eq {} ? {beh_params.csv} : [dict get $o params]}]], the view's own values\n"
    dict for {k v} [dict merge $sizes $beh] {
        if {[string tolower $k] in $reserved} continue
        append par ".param $k=$v\n"
    }
    dict for {k v} $vals { append par ".param $k=$v\n" }
    set body [ilma::slurp $net]
    regsub -all {\n\.end\s*$} $body "\n" body
    set step [expr {$T / 4.0}]
    set tstart [expr {$ts - $step}]
    set tstop [expr {$tstart + (4 * $N - 2) * $step + $step / 2.0}]
    if {$view eq "beh"} {
        set deck "* ILMA behavioural loop: [join $argv { }]
$par
$body
.options method=gear interp
.tran $step $tstop $tstart [expr {$T / $loop::beh_steps}]
.control
set wr_singlescale
run
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
wrdata samples.txt x1 x2 v(dout)
rusage all
.endc
.end
"
    } else {
        set deck [Schdeck $o $par $body $step $tstart $tstop]
    }
    ilma::write [file join $dir beh.cir] $deck
    return [dict create sizes $sizes N $N T $T ts $ts step $step noise $noise]
}

# -deck ARGS...: the fingerprint of what the record ARGS would simulate, without
# simulating (a folder of its own, deck_<run folder>, never the record's).
proc behrun::deck_print {argv} {
    set o [args $argv]
    ilma::kit
    set dir [ilma::rundir deck_[Runname $o]]
    Prepare $o $argv $dir
    set p [Print $dir]
    # the deck stays for a look; the samples (megabytes a long record) do not
    file delete {*}[glob -nocomplain -directory $dir nz_*.txt]
    return $p
}

proc behrun::main {argv} {
    set o [args $argv]
    ilma::kit
    set out [file normalize [dict get $o out]]
    file mkdir $out
    set view [dict get $o view]
    set dir [ilma::rundir [Runname $o]]
    set p [Prepare $o $argv $dir]
    dict with p {}
    if {$noise ne ""} {
        loop::noise_save [file join $out noise.txt] $noise
    } else {
        file delete [file join $out noise.txt]
    }
    set print [Print $dir]
    set t0 [clock milliseconds]
    # the comparator stand-in's regeneration is singular at one point of the operating
    # point's gmin stepping (its latch gain crosses one), which then completes
    set log [ilma::spice $dir beh.cir [expr {$view eq "sch" ? {singular matrix:\s+check nodes n\.xdut\.ncmp#[ms] and n\.xdut\.ncmp#[ms]} : {}}]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    # rows k = 1, 2, ... at tstart + k T/4: cycle i's states at k = 4 i + 1 (phi1e
    # falling), its bit at k = 4 i + 2 (phi2)
    set rows [split [string trim [ilma::slurp [file join $dir samples.txt]]] \n]
    set half [expr {[dict get $sizes vdd] / 2.0}]
    set bits ""; set states ""
    for {set i 0} {$i < $N} {incr i} {
        set rs [lindex $rows [expr {4 * $i}]]
        set rb [lindex $rows [expr {4 * $i + 1}]]
        if {[llength $rs] < 4 || [llength $rb] < 4} { error "ngspice's samples in $dir/samples.txt end at cycle $i of $N" }
        foreach r [list $rs $rb] want [list [expr {$i * $T + $ts}] [expr {$i * $T + $ts + $step}]] {
            if {abs([lindex $r 0] - $want) > $step / 100.0} { error "$dir/samples.txt: a row at [lindex $r 0] s where $want s was due" }
        }
        append states "[lindex $rs 1] [lindex $rs 2]\n"
        append bits [expr {[lindex $rb 3] > $half ? "1" : "-1"}] \n
    }
    ilma::write [file join $out bits.txt] $bits
    ilma::write [file join $out states.txt] $states
    # the transistor view's currents: the charge meters' change over the record
    set cur {}
    if {$view eq "sch"} { set cur [sch_figures $rows $N [dict get $sizes vref]] }
    set lt [ilma::slurp $log]
    set pts [expr {[regexp {Accepted timepoints\s*=\s*(\d+)} $lt -> a] ? $a : -1}]
    set rej [expr {[regexp {Rejected timepoints\s*=\s*(\d+)} $lt -> a] ? $a : -1}]
    set info [dict create cycles $N seconds $secs points $pts rejected $rej \
        sizes [expr {[dict get $o sizes] eq "" ? "default" : [file normalize [dict get $o sizes]]}] \
        params [expr {[dict get $o params] eq "" ? "default" : [file normalize [dict get $o params]]}] \
        s_per_kcycle [format %.2f [expr {1e3 * $secs / $N}]] amp_dbfs [dict get $o amp] bin [dict get $o bin] \
        n [dict get $o n] seed [expr {[dict exists $o seed] ? [dict get $o seed] : "none"}] \
        noisescale [dict get $o noisescale] rundir $dir \
        view $view settings [dict get $o settings] corner [dict get $o corner] {*}$cur \
        deck $print]
    set t ""
    dict for {k v} $info { append t "$k $v\n" }
    ilma::write [file join $out run.txt] $t
    return $info
}

# The transistor view's figures of run.txt from its samples (rows, samples.txt's lines,
# four a cycle): the currents, each charge meter's change over the record, and the
# references' largest error on the pins. A list key value ... Held on unequal errors in
# both orders by tests/test_extremes.tcl.
proc behrun::sch_figures {rows N vref} {
    set cur {}
    set r0 [lindex $rows 0]; set r1 [lindex $rows [expr {4 * ($N - 1)}]]
    set dt [expr {[lindex $r1 0] - [lindex $r0 0]}]
    foreach k {i_vdd i_vrefp i_vrefn} c {4 5 6} {
        lappend cur $k [format %.6g [expr {([lindex $r1 $c] - [lindex $r0 $c]) / $dt}]]
    }
    # the references on the pins at the end of each integrating phase (the instant
    # phi2e falls, half a period after the states' instant), against the sources'
    lappend cur vref_err_max [format %.6g [vref_err_max $rows $N $vref]]
}

# The references' largest error on the pins over a record's first N - 1 cycles: rows
# (samples.txt's lines, four a cycle), column 7 of cycle i's row 4 i + 2 (the instant
# phi2e falls) against vref. Held on unequal errors in both orders by
# tests/test_extremes.tcl.
proc behrun::vref_err_max {rows N vref} {
    set ev 0.0
    for {set i 0} {$i < $N - 1} {incr i} {
        set e [expr {abs([lindex [lindex $rows [expr {4 * $i + 2}]] 7] - $vref)}]
        if {$e > $ev} { set ev $e }
    }
    return $ev
}

# The transistor view's deck: the corner's models and temperature, the package's R and L
# on the references (dsm/dsm_sizes.csv), holds that give the operating point what the
# clocked circuit keeps (each summing node at vicm, each OTA output at vcm, each CMFB
# node at Castello's steady state, as ota::cmfb_hold) and let go after time 0, and the
# transient settings of loop::sch_options (a count of points, never a time limit).
proc behrun::Schdeck {o par body step tstart tstop} {
    set c [ilma::spec::corner [dict get $o corner]]
    set f [ilma::root dsm dsm_sizes.csv]
    ilma::csv_columns $f {name value}
    foreach r [ilma::csv_read $f ilma::csv_named_value] {
        set k [dict get $r name]; set v [dict get $r value]
        # the records' references: the package's R only (its L with the on-chip
        # decoupling rings near 1 GHz for tens of ns at every DAC edge, which would cost
        # the records most of their time points); -package keeps the bond wire's L
        if {$k eq "ref_l" && ![dict get $o package]} { set v 1e-12 }
        append par ".param $k=$v\n"
    }
    set lines [split $body \n]
    set i [lsearch -regexp $lines {^\.subckt\s+dsm\s}]
    if {$i < 0} { error "the bench's netlist has no .subckt dsm to hold" }
    while {[string match "+*" [lindex $lines [expr {$i + 1}]]]} { incr i }
    set h [list "* bench only (loop/beh_run.tcl): the operating point's holds, let go after time 0"]
    foreach n {g1p g1n g2p g2n} { lappend h "Bhold_$n $n 0 I=(time > 0 ? 0 : 1)*1e-3*(v($n)-v(vicm))" }
    foreach n {o1p o1n o2p o2n} { lappend h "Bhold_$n $n 0 I=(time > 0 ? 0 : 1)*1e-3*(v($n)-v(vcm))" }
    foreach k {1 2} { lappend h "Bhold_cmfb$k cmfb$k 0 I=(time > 0 ? 0 : 1)*1e-7*(v(cmfb$k)-v(vbn)-(v(o${k}p)+v(o${k}n))/2+v(vcm))" }
    set body [join [linsert $lines [expr {$i + 1}] {*}$h] \n]
    return "* ILMA transistor loop: corner [dict get $o corner], [dict get $o cycles] cycles
[ilma::lib_lines $c].temp [dict get $c temp]
$par
$body
[dict get $loop::sch_settings [dict get $o settings]]
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(dout) v(qdd) v(qrefp) v(qrefn) v(vrefp) v(vrefn)
.tran $step $tstop $tstart
.control
set nostepsizelimit
set wr_singlescale
run
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let vr = v(vrefp) - v(vrefn)
wrdata samples.txt x1 x2 v(dout) v(qdd) v(qrefp) v(qrefn) vr
rusage all
.endc
.end
"
}

# -compare DIR: the reference loop on the run's own stimulus, files and noise samples.
proc behrun::compare {dir} {
    set c [loop::beh_compare $dir]
    set t ""
    dict for {k v} $c { append t "$k [list $v]\n" }
    ilma::write [file join $dir compare.txt] $t
    puts [behrun::Line $dir $c]
}

proc behrun::Line {dir c} {
    set d [dict get $c dsndr]
    set sn [expr {[string is double -strict $d] ? [format "SNDR beh %7.2f  tcl %7.2f (%+.2f dB)" [dict get $c sndr_beh] [dict get $c sndr_tcl] $d] : "SNDR: record shorter than NFFT"}]
    format "%-12s %6s dBFS %6s cycles  %s  %s" [file tail $dir] [dict get $c amp_dbfs] [dict get $c cycles] $sn [dict get $c states]
}

proc behrun::summary {dir} {
    set rows [lsort [glob -nocomplain [file join $dir * compare.txt]]]
    if {![llength $rows]} { error "no */compare.txt under $dir: run the records and -compare first" }
    foreach f $rows { puts [Line [file dirname $f] [ilma::results $f]] }
}

# -bench DIR: wall time of the behavioural view (ngspice, one thread) and of the Tcl loop
# for the same record, at 4096 and 65536 cycles (-6 dBFS, noise on).
proc behrun::bench {dir} {
    set S [loop::sizes]; set B [loop::beh_params]
    set p [loop::beh_tcl_params $S $B]
    set t ""
    foreach n {4096 65536} bin {13 113} {
        set out [file join [file normalize $dir] c$n]
        exec tclsh [info script] -cycles $n -amp -6 -bin $bin -n $n -seed 1 -out $out >@ stdout 2>@ stderr
        set r [ilma::results [file join $out run.txt]]
        set nz [loop::noise_read [file join $out noise.txt]]
        set t0 [clock milliseconds]
        loop::run $p $n [loop::beh_stimulus $S -6 $bin $n] $nz
        set tt [expr {([clock milliseconds] - $t0) / 1000.0}]
        set line [format "%6d cycles: behavioural view %8.1f s (%.2f s per 1000 cycles, %d points), Tcl loop %6.2f s (%.3f s per 1000)" \
            $n [dict get $r seconds] [dict get $r s_per_kcycle] [dict get $r points] $tt [expr {1e3 * $tt / $n}]]
        puts $line
        append t "$line\n"
    }
    ilma::write [file join $dir bench.txt] $t
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main beh_run.tcl {
        set mode [lindex $argv 0]
        if {$mode eq "-deck"} {
            puts [behrun::deck_print [lrange $argv 1 end]]
        } elseif {$mode in {-compare -summary -bench}} {
            if {[llength $argv] != 2} { error "$mode takes one folder. $behrun::usage" }
            ilma::kit
            behrun::[string range $mode 1 end] [lindex $argv 1]
        } else {
            behrun::main $argv
        }
    }
}
