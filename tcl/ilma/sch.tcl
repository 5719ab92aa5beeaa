# Writes xschem schematics from Tcl. ILMA's schematics and benches are generated from
# the sizing output and never edited by hand. Two ways of drawing:
#  - place: every pin of a symbol gets a net label (a "label list"; kept for old views);
#  - device + wire/path + label/name/port: a drawing. Each device is placed with the net
#    each pin is meant to have (the intent) but no labels; wires join the pins, labels
#    only name ports, supplies and nets that run far. Before writing, check computes the
#    connectivity the way xschem does and holds it against the intent, so a wire that
#    misses a pin or touches a wrong one stops the generator with the place named.
namespace eval ilma::sch {
    variable buf {}
    variable n 0
    variable pincache
    array set pincache {}
    variable wires {}
    variable pinpos {}
    variable intent {}
    variable labels {}
    # folders searched first for symbols (a generator's fresh ones)
    variable symdirs {}
}

# The file of a symbol: first in the folders given (a generator's own), then the
# project's, the kit's and xschem's device library.
proc ilma::sch::symfile {sym {first {}}} {
    variable symdirs
    if {![llength $first]} { set first $symdirs }
    set dirs [concat $first [list [ilma::root ota] [ilma::root loop] [ilma::root] [ilma::kit libs.tech xschem] \
                  /usr/local/share/xschem/xschem_library/devices /usr/share/xschem/xschem_library/devices]]
    foreach d $dirs {
        if {$d ne "" && [file exists [file join $d $sym]]} { return [file join $d $sym] }
    }
    error "symbol $sym not found"
}

# pin name -> {x y} of a symbol, from its B 5 boxes, in their order (the pin order)
proc ilma::sch::pins {sym {first {}}} {
    variable pincache
    set f [symfile $sym $first]
    if {[info exists pincache($f)]} { return $pincache($f) }
    set p {}
    foreach line [split [ilma::slurp $f] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 nm]} {
            dict set p $nm [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
    }
    set pincache($f) $p
    return $p
}

# xschem property values: braces and backslashes escaped, quoted when they hold spaces;
# a quote inside a quoted value is \\" (xschem reads it back as one quote)
proc ilma::sch::quote {v} {
    set v [string map {\\ \\\\ \{ \\\{ \} \\\}} $v]
    if {[regexp {[\s=]} $v]} { set v "\"[string map [list \" \\\\\"] $v]\"" }
    return $v
}

proc ilma::sch::begin {} { variable buf; variable n; set n 0
    variable wires {}; variable pinpos {}; variable intent {}; variable labels {}
    set buf "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n" }

proc ilma::sch::text {x y t {size 0.4}} { variable buf
    append buf "T {$t} $x $y 0 0 $size $size {}\n" }

# place sym at x y (flip 0/1), props as a dict, nets as pin -> net
proc ilma::sch::place {sym x y flip props nets} {
    variable buf; variable n
    set pr ""
    dict for {k v} $props { append pr "$k=[quote $v]\n" }
    append buf "C {$sym} $x $y 0 $flip {$pr}\n"
    set pp [pins $sym]
    dict for {pin net} $nets {
        if {![dict exists $pp $pin]} { error "$sym has no pin $pin" }
        lassign [dict get $pp $pin] px py
        set lx [expr {$flip ? $x - $px : $x + $px}]
        set ly [expr {$y + $py}]
        append buf "C {lab_pin.sym} $lx $ly 0 [expr {$px > 0 ? !$flip : $flip}] {name=l[incr n] sig_type=std_logic lab=$net}\n"
    }
}

# a port (ipin, opin, iopin) at x y; rot/flip turn its arrow (rot 1: arrow above the
# point, pointing down; rot 3: below, pointing up; flip 1: pointing left)
proc ilma::sch::port {kind x y net {rot 0} {flip 0}} { variable buf; variable n; variable labels
    lappend labels [list [fmt $x] [fmt $y] $net $kind]
    append buf "C {$kind.sym} $x $y $rot $flip {name=p[incr n] lab=$net}\n" }

proc ilma::sch::code {x y name text} { variable buf
    append buf "C {code_shown.sym} $x $y 0 0 {name=$name only_toplevel=false value=[quote $text]}\n" }

proc ilma::sch::save {file} { ilma::write $file [result] }

# --- drawing with wires -----------------------------------------------------------------

# coordinates as xschem writes them: whole numbers without a decimal point
proc ilma::sch::fmt {v} {
    set v [expr {double($v)}]
    if {$v == round($v)} { return [expr {wide(round($v))}] }
    return [string trimright [format %.4f $v] 0]
}

# A symbol point under an instance's rot and flip (xschem's ROTATION: flip mirrors x,
# then rot turns by 90 degree steps).
proc ilma::sch::xf {rot flip px py} {
    if {$flip} { set px [expr {-$px}] }
    switch -- $rot {
        0 { return [list $px $py] }
        1 { return [list [expr {-$py}] $px] }
        2 { return [list [expr {-$px}] [expr {-$py}]] }
        3 { return [list $py [expr {-$px}]] }
    }
    error "rot $rot is not 0..3"
}

# The rot and flip that put each pin named in want on its side of the symbol's origin:
# want is pin -> l, r, u or d (left, right, above, below); the pin +x stands for the
# symbol's own +x side, where xschem's and the kit's symbols write their texts.
proc ilma::sch::orient {sym want} {
    set pp [dict merge [pins $sym] {+x {10 0}}]
    # upright first, then the half turn mirrored (texts stay on the right of a vertical
    # symbol), then the quarter turns
    foreach {rot flip} {0 0 2 1 1 0 3 1 3 0 1 1 2 0 0 1} {
        set ok 1
        dict for {pin side} $want {
            lassign [xf $rot $flip {*}[dict get $pp $pin]] x y
            if {abs($x) > abs($y)} { set s [expr {$x > 0 ? "r" : "l"}] } else { set s [expr {$y > 0 ? "d" : "u"}] }
            if {$s ne $side} { set ok 0 }
        }
        if {$ok} { return [list $rot $flip] }
    }
    error "$sym: no orientation puts [join [lmap {p s} $want {list $p $s}] {, }]"
}

# Places sym with no labels at x y; props a dict (name first), nets pin -> the net the
# pin is meant to have (every pin). The wires are drawn apart; check holds them to this.
proc ilma::sch::device {sym x y rot flip props nets} {
    variable buf; variable pinpos; variable intent
    set name [dict get $props name]
    if {[dict exists $pinpos $name]} { error "instance $name placed twice" }
    set pr ""
    dict for {k v} $props { append pr "$k=[quote $v]\n" }
    append buf "C {$sym} [fmt $x] [fmt $y] $rot $flip {$pr}\n"
    set pp [pins $sym]
    dict for {pin p} $pp {
        if {![dict exists $nets $pin]} { error "$name ($sym): no net given for pin $pin" }
        lassign [xf $rot $flip {*}$p] px py
        dict set pinpos $name $pin [list [fmt [expr {$x + $px}]] [fmt [expr {$y + $py}]]]
    }
    dict for {pin net} $nets {
        if {![dict exists $pp $pin]} { error "$name ($sym) has no pin $pin" }
        dict set intent $name $pin $net
    }
    return $name
}

# the absolute point {x y} of a placed instance's pin
proc ilma::sch::pin {inst pin} {
    variable pinpos
    if {![dict exists $pinpos $inst $pin]} { error "no pin $pin on an instance $inst" }
    dict get $pinpos $inst $pin
}

# a point moved by dx dy
proc ilma::sch::off {p dx dy} { list [expr {[lindex $p 0] + $dx}] [expr {[lindex $p 1] + $dy}] }

# One wire. net, when given, is what the wire must carry (check holds it).
proc ilma::sch::wire {x1 y1 x2 y2 {net {}}} {
    variable wires
    if {$x1 == $x2 && $y1 == $y2} return
    lappend wires [list [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] $net]
}

# Wires through the points given ({x y} each), every segment horizontal or vertical.
proc ilma::sch::path {net args} {
    for {set i 0} {$i < [llength $args] - 1} {incr i} {
        lassign [lindex $args $i] x1 y1
        lassign [lindex $args $i+1] x2 y2
        if {$x1 != $x2 && $y1 != $y2} { error "net $net: segment ($x1,$y1)-($x2,$y2) is neither horizontal nor vertical" }
        wire $x1 $y1 $x2 $y2 $net
    }
}

# A net label (lab_pin) on a pin or a wire's end: its text runs to the left of the point
# (dir l), right (r), up (u) or down (d), away from the wire it ends.
proc ilma::sch::label {p net {dir l}} {
    variable buf; variable n; variable labels
    lassign $p x y
    lassign [dict get {l {0 0} r {0 1} u {1 0} d {3 0}} $dir] r f
    lappend labels [list [fmt $x] [fmt $y] $net lab_pin]
    append buf "C {lab_pin.sym} [fmt $x] [fmt $y] $r $f {name=l[incr n] sig_type=std_logic lab=$net}\n"
}

# The name of a node drawn in wires (lab_wire on a wire; v: along a vertical wire).
proc ilma::sch::name {p net {dir h}} {
    variable buf; variable n; variable labels
    lassign $p x y
    lappend labels [list [fmt $x] [fmt $y] $net lab_wire]
    append buf "C {lab_wire.sym} [fmt $x] [fmt $y] [expr {$dir eq "v" ? 3 : 0}] 0 {name=l[incr n] sig_type=std_logic lab=$net}\n"
}

# the ground symbol, on net 0 (its own default name, GND, would reach the netlist)
proc ilma::sch::gnd {p} {
    variable buf; variable n; variable labels
    lassign $p x y
    lappend labels [list [fmt $x] [fmt $y] 0 gnd]
    append buf "C {gnd.sym} [fmt $x] [fmt $y] 0 0 {name=l[incr n] lab=0}\n"
}

# Points where wires join: every pin, label and wire end. A wire passing over one is
# split there, so each junction is wire ends meeting (xschem draws its dot) and a
# crossing (no end on the other wire) stays a crossing.
proc ilma::sch::Split {} {
    variable wires; variable pinpos; variable labels
    set pts {}
    dict for {i pp} $pinpos { dict for {pin p} $pp { lappend pts $p } }
    foreach l $labels { lappend pts [lrange $l 0 1] }
    foreach w $wires { lappend pts [lrange $w 0 1] [lrange $w 2 3] }
    set out {}
    foreach w $wires {
        lassign $w x1 y1 x2 y2 net
        set cut [list [list $x1 $y1] [list $x2 $y2]]
        foreach p $pts { if {[Inside $w {*}$p]} { lappend cut $p } }
        # order the cuts along the wire
        set k [expr {$x1 == $x2 ? 1 : 0}]
        set cut [lsort -real -index $k -unique $cut]
        for {set i 0} {$i < [llength $cut] - 1} {incr i} {
            lappend out [list {*}[lindex $cut $i] {*}[lindex $cut $i+1] $net]
        }
    }
    set wires $out
}

# 1 when x y lies on wire w (ends included) / strictly between its ends
proc ilma::sch::On {w x y} {
    lassign $w x1 y1 x2 y2
    if {($x2 - $x1) * ($y - $y1) != ($y2 - $y1) * ($x - $x1)} { return 0 }
    expr {$x >= min($x1,$x2) && $x <= max($x1,$x2) && $y >= min($y1,$y2) && $y <= max($y1,$y2)}
}
proc ilma::sch::Inside {w x y} {
    lassign $w x1 y1 x2 y2
    expr {[On $w $x $y] && !($x == $x1 && $y == $y1) && !($x == $x2 && $y == $y2)}
}

# union-find over the array named arr
proc ilma::sch::Root {arr a} { upvar 1 $arr up; while {$up($a) ne $a} { set a $up($a) }; return $a }
proc ilma::sch::Join {arr a b} {
    upvar 1 $arr up
    set a [Root up $a]; set b [Root up $b]
    if {$a ne $b} { set up($a) $b }
}

# Connectivity as xschem computes it: wires join where one's end lies on the other;
# pins and labels join the wires they lie on and whatever sits on the same point.
# Returns the pieces, each a dict: pins {inst.pin ...} nets {intended} labels {names}
# wires {indices}.
proc ilma::sch::Pieces {} {
    variable wires; variable pinpos; variable intent; variable labels
    # nodes: w<i> wires, p<inst.pin> pins, l<i> labels; union-find over them
    set pts {}
    dict for {i pp} $pinpos { dict for {pin p} $pp { lappend pts [list p$i.$pin {*}$p] } }
    set k 0
    foreach l $labels { lappend pts [list l$k {*}[lrange $l 0 1]]; incr k }
    array set up {}
    foreach p $pts { set up([lindex $p 0]) [lindex $p 0] }
    for {set i 0} {$i < [llength $wires]} {incr i} { set up(w$i) w$i }
    for {set i 0} {$i < [llength $wires]} {incr i} {
        set w [lindex $wires $i]
        for {set j 0} {$j < [llength $wires]} {incr j} {
            if {$i == $j} continue
            set v [lindex $wires $j]
            if {[On $w {*}[lrange $v 0 1]] || [On $w {*}[lrange $v 2 3]]} { Join up w$i w$j }
        }
        foreach p $pts { if {[On $w {*}[lrange $p 1 2]]} { Join up w$i [lindex $p 0] } }
    }
    # points on the same spot (a label on a pin, two pins touching)
    set bypos [dict create]
    foreach p $pts { dict lappend bypos [lrange $p 1 2] [lindex $p 0] }
    dict for {xy ns} $bypos { foreach a [lrange $ns 1 end] { Join up [lindex $ns 0] $a } }
    set pieces [dict create]
    foreach n [lsort [array names up]] {
        set r [Root up $n]
        if {![dict exists $pieces $r]} { dict set pieces $r [dict create pins {} nets {} labels {} wires {}] }
        set pc [dict get $pieces $r]
        switch -- [string index $n 0] {
            w { dict lappend pc wires [string range $n 1 end] }
            p { set ip [string range $n 1 end]
                regexp {^(.*)\.([^.]+)$} $ip -> inst pin
                dict lappend pc pins $ip
                dict lappend pc nets [dict get $intent $inst $pin] }
            l { dict lappend pc labels [lindex $labels [string range $n 1 end] 2] }
        }
        dict set pieces $r $pc
    }
    return [dict values $pieces]
}

# Holds the drawing against the intent; raises an error listing every fault:
# a piece joining pins of two nets (a short), a label naming a piece otherwise, a piece
# with pins and no name (an open pin, or a net xschem would call netN), a wire that
# reaches no pin, a wire drawn for one net on another. Returns {wires N labels N}.
proc ilma::sch::check {} {
    variable wires; variable labels
    set bad {}
    foreach pc [Pieces] {
        set nets [lsort -unique [dict get $pc nets]]
        set names [lsort -unique [dict get $pc labels]]
        set pins [lsort [dict get $pc pins]]
        set all [lsort -unique [concat $nets $names]]
        if {[llength $all] > 1} {
            lappend bad "nets [join $all {, }] joined (pins [join $pins { }])"
            continue
        }
        if {[llength $pins] && ![llength $names]} {
            lappend bad "no label names net $nets (pins [join $pins { }]): open, or drawn apart from its name"
        }
        if {![llength $pins] && [llength [dict get $pc wires]]} {
            lappend bad "wires of [expr {[llength $names] ? $names : {no net}}] reach no pin"
        }
        foreach i [dict get $pc wires] {
            set wn [lindex $wires $i 4]
            if {$wn ne "" && $all ne "" && $wn ne $all} { lappend bad "a wire drawn for $wn is on $all ([lrange [lindex $wires $i] 0 3])" }
        }
    }
    if {[llength $bad]} { error "drawing: [join [lsort $bad] {; }]" }
    dict create wires [llength $wires] labels [llength $labels]
}

# The file's text: the drawing's wires (split at junctions, each with its net's name)
# after the instances; with devices placed, only once check finds nothing.
proc ilma::sch::result {} {
    variable buf; variable wires; variable intent
    if {![llength $wires] && ![dict size $intent]} { return $buf }
    Split
    check
    # name each wire by its piece, as xschem does when it saves
    set lab [dict create]
    foreach pc [Pieces] {
        set nm [lindex [lsort -unique [concat [dict get $pc labels] [dict get $pc nets]]] 0]
        foreach i [dict get $pc wires] { dict set lab $i $nm }
    }
    set lines {}
    for {set i 0} {$i < [llength $wires]} {incr i} {
        lassign [lindex $wires $i] x1 y1 x2 y2
        lappend lines "N [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] {lab=[dict get $lab $i]}"
    }
    return "$buf[join [lsort -unique $lines] \n]\n"
}

# A subcircuit's symbol: the box {x1 y1 x2 y2}, pins {name dir x y} in the order of the
# subcircuit's ports (xschem's @pinlist follows the order of the B 5 boxes), each pin
# outside the box with a stub to its edge and its name inside.
proc ilma::sch::cellsym {box pins} {
    lassign $box x1 y1 x2 y2
    set t "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@spiceprefix@name @pinlist @symname\"\ntemplate=\"name=x1 spiceprefix=X\"\n}\nV {}\nS {}\nE {}\n"
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x2 $y1 $x2 $y2 $x2 $y2 $x1 $y2 $x1 $y2 $x1 $y1] {
        append t "L 4 $a $b $c $d {}\n"
    }
    set txt {}
    foreach p $pins {
        lassign $p nm dir x y
        if {$x < $x1} {
            append t "L 4 $x $y $x1 $y {}\n"
            lappend txt "T {$nm} [expr {$x1 + 5}] [expr {$y - 4}] 0 0 0.18 0.18 {}"
        } elseif {$x > $x2} {
            append t "L 4 $x2 $y $x $y {}\n"
            lappend txt "T {$nm} [expr {$x2 - 5}] [expr {$y - 4}] 0 1 0.18 0.18 {}"
        } elseif {$y < $y1} {
            append t "L 4 $x $y $x $y1 {}\n"
            lappend txt "T {$nm} [expr {$x + 5}] [expr {$y1 + 2}] 0 0 0.18 0.18 {}"
        } else {
            append t "L 4 $x $y2 $x $y {}\n"
            lappend txt "T {$nm} [expr {$x + 5}] [expr {$y2 - 15}] 0 0 0.18 0.18 {}"
        }
    }
    foreach p $pins {
        lassign $p nm dir x y
        append t "B 5 [fmt [expr {$x - 2.5}]] [fmt [expr {$y - 2.5}]] [fmt [expr {$x + 2.5}]] [fmt [expr {$y + 2.5}]] {name=$nm dir=$dir}\n"
    }
    append t "T {@symname} [expr {$x1 + 20}] [expr {($y1 + $y2) / 2 - 10}] 0 0 0.3 0.3 {}\n"
    append t "T {@name} [expr {$x2 + 5}] [expr {$y1 - 15}] 0 0 0.25 0.25 {}\n"
    append t [join $txt \n]\n
    return $t
}

# --- pictures ---------------------------------------------------------------------------

# The drawing's extent {x1 y1 x2 y2} with a margin: wires, instances (a symbol's usual
# size around its origin) and texts.
proc ilma::sch::area {file} {
    set xs {}; set ys {}
    foreach line [split [ilma::slurp $file] \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend xs $a $c; lappend ys $b $d
        } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+)} $line -> x y]} {
            lappend xs [expr {$x - 60}] [expr {$x + 110}]; lappend ys [expr {$y - 70}] [expr {$y + 70}]
        } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+)} $line -> t x y s]} {
            lappend xs $x [expr {$x + 20.0 * $s * [string length $t]}]
            lappend ys $y [expr {$y + 30 * $s}]
        }
    }
    set m 40
    list [expr {[tcl::mathfunc::min {*}$xs] - $m}] [expr {[tcl::mathfunc::min {*}$ys] - $m}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $m}] [expr {[tcl::mathfunc::max {*}$ys] + $m}]
}

# SVG pictures of the schematics NAME.sch in folder in, written as out/NAME.svg (only
# those that change), by one headless xschem: load, print the computed area at 1.5 px a
# unit. libs: the folders xschem finds the symbols in. Returns the files written.
proc ilma::sch::pictures {in out names libs {tag sch_svg}} {
    file mkdir $out
    set rc [ilma::kit libs.tech xschem xschemrc]
    set run [ilma::root build run $tag]
    file delete -force $run
    file mkdir [file join $run home]
    set sc ""
    foreach n $names {
        set sch [file join $in $n.sch]
        if {![file exists $sch]} { error "no $sch to draw" }
        lassign [area $sch] x1 y1 x2 y2
        set w [expr {int(round(($x2 - $x1) * 1.5))}]
        set h [expr {int(round(($y2 - $y1) * 1.5))}]
        set tmp [file join $run $n.svg]
        append sc "xschem load [list [file normalize $sch]]\n"
        append sc "xschem print svg [list $tmp] $w $h $x1 $y1 $x2 $y2\n"
    }
    append sc "xschem exit closewindow\n"
    ilma::write [file join $run pictures.tcl] $sc
    set ::env(XSCHEM_USER_LIBRARY_PATH) [join [lmap d $libs {file normalize $d}] :]
    if {[catch {exec env HOME=[file join $run home] xschem -q -x -r --rcfile $rc \
                    --script [file join $run pictures.tcl] 2>@1} msg]} {
        error "xschem could not draw the pictures: $msg"
    }
    set done {}
    foreach n $names {
        set tmp [file join $run $n.svg]
        if {![file exists $tmp]} { error "xschem wrote no picture of $n.sch: $msg" }
        ilma::update [file join $out $n.svg] [ilma::slurp $tmp]
        lappend done $n.svg
    }
    return $done
}
