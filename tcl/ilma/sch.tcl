# Writes xschem schematics from Tcl: every pin of a placed symbol gets a net label on
# it, so a schematic is a list of instances and the nets they touch. ILMA's schematics
# and benches are generated this way from the sizing output and never edited by hand.
namespace eval ilma::sch {
    variable buf {}
    variable n 0
    variable pincache
    array set pincache {}
}

# The file of a symbol: first in the folders given (a generator's own), then the
# project's, the kit's and xschem's device library.
proc ilma::sch::symfile {sym {first {}}} {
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

# xschem property values: braces and backslashes escaped, quoted when they hold spaces
proc ilma::sch::quote {v} {
    set v [string map {\\ \\\\ \{ \\\{ \} \\\}} $v]
    if {[regexp {[\s=]} $v]} { set v "\"[string map {\" \\\"} $v]\"" }
    return $v
}

proc ilma::sch::begin {} { variable buf; variable n; set n 0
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

proc ilma::sch::port {kind x y net} { variable buf; variable n
    append buf "C {$kind.sym} $x $y 0 0 {name=p[incr n] lab=$net}\n" }

proc ilma::sch::code {x y name text} { variable buf
    append buf "C {code_shown.sym} $x $y 0 0 {name=$name only_toplevel=false value=[quote $text]}\n" }

proc ilma::sch::save {file} { variable buf; ilma::write $file $buf }
