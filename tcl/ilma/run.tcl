# Run folders and ngspice.
# Every run gets its own folder under build/run so that parallel workers never share
# files, and the kit's .spiceinit beside the deck (ngspice reads it from the deck's
# folder) with one thread per process: make -j shares the cores, not ngspice.

proc ilma::rundir {name {fresh 1}} {
    kit
    set d [root build run $name]
    if {$fresh} { file delete -force $d }
    file mkdir $d
    spiceinit $d
    return $d
}

proc ilma::spiceinit {dir {osdi {}}} {
    set src [kit libs.tech ngspice .spiceinit]
    set fh [open $src]; set txt [read $fh]; close $fh
    # the kit's file names $PDK_ROOT/$PDK; resolve them so the deck does not depend
    # on the caller's environment
    set txt [string map [list {$PDK_ROOT/$PDK} [kit] {$PDK_ROOT} $::env(PDK_ROOT)] $txt]
    foreach o $osdi { append txt "osdi '[file normalize $o]'\n" }
    append txt "set num_threads=1\n"
    set fh [open [file join $dir .spiceinit] w]; puts -nonewline $fh $txt; close $fh
}

proc ilma::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

# Writes file only when its content would change, so that make sees a committed source
# that a regeneration left as it was as unchanged (its time stays). 1 when written.
proc ilma::update {file text} {
    if {[file exists $file] && [slurp $file] eq $text} { return 0 }
    write $file $text
    return 1
}

proc ilma::slurp {file} {
    set fh [open $file]; set t [read $fh]; close $fh; return $t
}

# Runs ngspice in batch on deck (a file in dir). Raises an error with the log's tail when
# ngspice fails or reports an error, so a broken deck never yields stale numbers.
# allow: a regexp of warnings a caller expects (a planted open leaves a gate floating,
# and ngspice warns of the singular matrix it then solves with gmin).
proc ilma::spice {dir deck {allow {}}} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] >& $log} msg]
    cd $here
    set txt [slurp $log]
    set bad {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*(error|fatal)|could not find|is not defined|singular matrix|timestep too small|no convergence} $line]} {
            if {$allow ne "" && [regexp -nocase $allow $line]} continue
            lappend bad $line
        }
    }
    if {$rc || [llength $bad]} {
        set tail [join [lrange [split $txt \n] end-15 end] \n]
        error "ngspice failed in $dir/$deck:\n[join [lrange $bad 0 5] \n]\n$tail"
    }
    return $log
}

# Results written by a control script as lines "key value" (echo "key $&v" >> file).
proc ilma::results {file} {
    set d [dict create]
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

# Columns of a wrdata file: ngspice writes x y pairs per vector; keep x once.
proc ilma::wrdata {file} {
    set rows {}
    foreach line [split [slurp $file] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {![llength $f]} continue
        set r [list [lindex $f 0]]
        foreach {x y} $f { lappend r $y }
        lappend rows $r
    }
    return $rows
}

# Netlists an xschem schematic headless into dir; returns the netlist path.
# kind: spice (bench or X-card subckt) or lvs (M cards with PININFO, for KLayout LVS).
# xschem exits 0 when a symbol is missing, so the netlist is searched for that.
proc ilma::xschem {sch dir {kind spice}} {
    set kitrc [kit libs.tech xschem xschemrc]
    file mkdir $dir
    # the schematic's own folder first, so a variant cell in a run folder wins
    set ::env(XSCHEM_USER_LIBRARY_PATH) [join [list [file dirname [file normalize $sch]] [root ota] [root]] :]
    # a cell is netlisted as a subcircuit, a bench as a top level
    set tcl [dict get {spice "set top_is_subckt 1" lvs "set top_is_subckt 1; set lvs_netlist 1"
                       bench "set top_is_subckt 0"} $kind]
    set base [file rootname [file tail $sch]]
    set out [file join $dir $base.spice]
    file delete $out
    # xschem creates ~/.xschem on its first start (and segfaults without a HOME); parallel
    # first starts race on it, so each run gets a HOME of its own inside its folder
    set home [file join $dir .xschem_home]
    file mkdir $home
    if {[catch {exec env HOME=$home xschem -n -s -q -x -r --rcfile $kitrc --tcl $tcl -o $dir $sch 2>@1} msg]} {
        error "xschem failed on $sch: $msg"
    }
    if {![file exists $out]} { error "xschem wrote no netlist for $sch: $msg" }
    set t [slurp $out]
    if {[string match -nocase "*IS MISSING*" $t]} { error "xschem: a symbol is missing in $sch" }
    return $out
}

# Control-script text for a differential loop-gain probe (Middlebrook's double injection,
# as Tian combined it). Each feedback path is broken by a series voltage source (p side
# at the loop's input node x, m side at its output node y) and a shunt current source
# into x. The probe drives both paths in antiphase:
#   voltage run: Tv = -(yp - yn) / (xp - xn)
#   current run: Ti = iy / (1 - iy), iy the differential current from x into y
#   T = (Tv Ti - 1) / (Tv + Ti + 2)
# Leaves vectors t, tdb, tph (continuous phase, deg) in the second AC plot.
#   vsrc {Vp Vn}  isrc {Ip In}  x {xp xn}  y {yp yn}  sweep e.g. "dec 40 1 10G"
proc ilma::loopgain_ctl {vsrc isrc x y sweep} {
    lassign $vsrc vp vn; lassign $isrc ip in; lassign $x xp xn; lassign $y yp yn
    set vpl [string tolower $vp]; set vnl [string tolower $vn]
    return "alter @$vp\[acmag\]=0.5
alter @$vn\[acmag\]=0.5
alter @$vn\[acphase\]=180
ac $sweep
let tv = -(v($yp)-v($yn))/(v($xp)-v($xn))
set lg_vplot = \$curplot
alter @$vp\[acmag\]=0
alter @$vn\[acmag\]=0
alter @$ip\[acmag\]=1
alter @$in\[acmag\]=1
alter @$in\[acphase\]=180
ac $sweep
let iy = (${vpl}#branch-${vnl}#branch)/2
let ti = iy/(1-iy)
let tv2 = {\$lg_vplot}.tv
let t = (tv2*ti-1)/(tv2+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
"
}

# The same probe in a single-ended loop: series source vsrc between the loop's input node
# x and its output node y, shunt source isrc into x; sign 1 when vsrc's + terminal is x,
# -1 when it is y. Leaves t, tdb, tph in the second AC plot.
proc ilma::loopgain_ctl1 {vsrc isrc x y sweep {sign 1}} {
    set vl [string tolower $vsrc]
    return "alter @$vsrc\[acmag\]=1
ac $sweep
let tv = -v($y)/v($x)
set lg_vplot = \$curplot
alter @$vsrc\[acmag\]=0
alter @$isrc\[acmag\]=1
ac $sweep
let iy = $sign*${vl}#branch
let ti = iy/(1-iy)
let tv2 = {\$lg_vplot}.tv
let t = (tv2*ti-1)/(tv2+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
"
}
