# The OTA's drawn schematics (ota_core, ota_bias, ota_cmfb, the top ota) and its nine
# benches: xschem's netlists of the drawings against ota_sizes.csv, the drawings drawn
# (wires, few labels, no open pin), the committed files against a fresh generation, the
# planted "CMFB net opened" fault, and each bench held to what ota_bench.tcl's control
# script reads from it, each such check with a fault planted that it must catch.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_files.tcl]
source [file join $here .. loop loop_files.tcl]

set cells $ota::cells
set benches {ota_tb_ac ota_tb_dc ota_tb_loop ota_tb_swing ota_tb_slew ota_tb_noise ota_tb_psrr
    ota_tb_cmfb ota_tb_cmloop}

# a run folder of this file's own, made once
proc run {} {
    if {![info exists ::run]} { set ::run [ilma::rundir sch_test] }
    return $::run
}

# --- reading a netlist --------------------------------------------------------------------
# The words of a netlist line: split at blanks outside braces and parentheses, so that
# {t_period/2-t_nov/2} and pulse(...) stay whole.
proc words {line} {
    set out {}; set w ""; set depth 0
    foreach c [split $line ""] {
        if {$c in {( \{}} { incr depth } elseif {$c in {) \}}} { incr depth -1 }
        if {$depth == 0 && [string is space $c]} {
            if {$w ne ""} { lappend out $w; set w "" }
        } else {
            append w $c
        }
    }
    if {$w ne ""} { lappend out $w }
    return $out
}

# One element line as a dict: name kind nodes model params (name=value, lower case) args
# (the words between the nodes and the params) line. Inside a subcircuit, and for X
# anywhere, the nodes run up to the model; at a bench's top the kind gives their count.
proc element {line inside} {
    set f [words $line]
    set name [lindex $f 0]
    set kind [string toupper [string index $name 0]]
    set k [llength $f]
    set params [dict create]
    while {$k > 1 && [regexp {^(\w+)=(.*)$} [lindex $f $k-1] -> a b]} {
        dict set params [string tolower $a] $b
        incr k -1
    }
    set body [lrange $f 1 $k-1]
    if {$inside || $kind in {X M}} {
        return [dict create name $name kind $kind nodes [lrange $body 0 end-1] model [lindex $body end] \
                    params $params args {} line $line]
    }
    set counts {V 2 I 2 C 2 L 2 R 2 B 2 E 4 G 4}
    if {![dict exists $counts $kind]} { error "$name: an element of kind $kind, which these checks do not read" }
    set n [dict get $counts $kind]
    dict create name $name kind $kind nodes [lrange $body 0 $n-1] model "" params $params \
        args [lrange $body $n end] line $line
}

# A netlist: top (name -> element, the lines outside any .subckt), subs (name -> {ports
# cards}), dups (names given twice) and its text.
proc netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set top [dict create]; set subs [dict create]; set cur ""; set dups {}
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)(.*)$} $line -> cur ports]} {
            dict set subs $cur [dict create ports [regexp -all -inline {\S+} $ports] cards [dict create]]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {[regexp {^\s*([*.]|$)} $line]} continue
        set e [element $line [expr {$cur ne ""}]]
        set n [dict get $e name]
        if {$cur eq ""} {
            if {[dict exists $top $n]} { lappend dups $n }
            dict set top $n $e
        } else {
            if {[dict exists $subs $cur cards $n]} { lappend dups $cur.$n }
            dict set subs $cur cards $n $e
        }
    }
    dict create top $top subs $subs dups $dups text $text
}

# .subckt NAME of a netlist file: {ports {..} cards {name {nets model params}}}
proc subckt {file name} {
    set nl [netlist [ilma::slurp $file]]
    if {![dict exists $nl subs $name]} { error "$file has no .subckt $name" }
    set cards [dict create]
    dict for {n e} [dict get $nl subs $name cards] {
        dict set cards $n [list [dict get $e nodes] [dict get $e model] [dict get $e params]]
    }
    dict create ports [dict get $nl subs $name ports] cards $cards
}

# a length with a SPICE suffix or in metres, in um
proc um {v} { expr {[string map {u e-6 n e-9 p e-12} $v] * 1e6} }

proc lvsnet {sch dir} { ilma::xschem [file normalize $sch] [file join [run] $dir] lvs }

# pin -> dir (in, out, inout) of a symbol, in its pin order
proc pindirs {sym} {
    set d [dict create]
    foreach line [split [ilma::slurp [ilma::sch::symfile $sym [list [ilma::root ota]]]] \n] {
        if {[regexp {^B 5 .*\{.*name=(\S+).*dir=(\w+)} $line -> n dir]} { dict set d $n $dir }
    }
    return $d
}
proc pinnames {sym} { dict keys [ilma::sch::pins $sym [ilma::root ota]] }

# --- what a cell's subcircuit and the cells' instances hold --------------------------------
# The problems of a netlist's subcircuit of a cell against the symbol (its pins as the
# ports, in order) and ota_sizes.csv (one card a row: the row's nets, model, W, L, ng, m).
# Card names as xschem writes them: M and C in an LVS netlist, X in a bench's.
proc cell_problems {sc cell lvs} {
    set out {}
    set want [pinnames $cell.sym]
    if {[dict get $sc ports] ne $want} { lappend out "$cell ports [dict get $sc ports], the symbol's $want" }
    set rows [ota::cell_rows $cell]
    set cards [dict get $sc cards]
    if {[dict size $cards] != [llength $rows]} { lappend out "$cell: [dict size $cards] cards, [llength $rows] rows in ota_sizes.csv" }
    foreach r $rows {
        set dev [dict get $r dev]; set model [dict get $r model]
        set cap [expr {$model eq "cap_cmim"}]
        set card [expr {$lvs ? ($cap ? "C$dev" : "M$dev") : "X$dev"}]
        if {![dict exists $cards $card]} { lappend out "$cell: no card $card for $dev"; continue }
        set e [dict get $cards $card]
        set wn [lmap c [expr {$cap ? {d s} : {d g s b}}] { dict get $r $c }]
        if {[dict get $e nodes] ne $wn || [dict get $e model] ne $model} {
            lappend out "$cell $dev: [dict get $e nodes] [dict get $e model], the table $wn $model"
        }
        set p [dict get $e params]
        foreach k {w l} {
            if {![dict exists $p $k] || abs([um [dict get $p $k]] - [dict get $r $k]) > 1e-6} {
                lappend out "$cell $dev: [string toupper $k] [expr {[dict exists $p $k] ? [dict get $p $k] : "none"}], the table [dict get $r $k] um"
            }
        }
        if {![dict exists $p m] || [dict get $p m] != [dict get $r m]} {
            lappend out "$cell $dev: m [expr {[dict exists $p m] ? [dict get $p m] : "none"}], the table [dict get $r m]"
        }
        if {!$cap && (![dict exists $p ng] || [dict get $p ng] != [dict get $r nf])} {
            lappend out "$cell $dev: ng [expr {[dict exists $p ng] ? [dict get $p ng] : "none"}], the table nf [dict get $r nf]"
        }
    }
    return $out
}

# the instance paths at which the control scripts read the cells' devices: cell ->
# path, for the benches that hold the top ota and for ota_tb_cmloop
proc ipath {which} { ota::bench_ipath [expr {$which eq "cmloop" ? "cmloop" : "ac"}] }

# The card of cards named inst, xschem's X prefix and case aside; "" if none.
proc card_named {cards inst} {
    dict for {n e} $cards { if {[string tolower $n] eq [string tolower $inst]} { return $n } }
    return ""
}
# The problems of the three cells' instances among cards: each at the name the control
# scripts read it by (ipath), of its cell, each pin on the net named as the pin, but
# where over (cell -> {pin net}) says otherwise.
proc cells_on_pins {cards paths {over {}}} {
    set out {}
    dict for {cell path} $paths {
        set inst [lindex [split $path .] end]
        set n [card_named $cards $inst]
        if {$n eq ""} { lappend out "no instance $inst of $cell (ota_bench.tcl reads its devices at $path)"; continue }
        set e [dict get $cards $n]
        set want [pinnames $cell.sym]
        if {[dict exists $over $cell]} {
            dict for {pin net} [dict get $over $cell] { lset want [lsearch -exact $want $pin] $net }
        }
        if {[dict get $e model] ne $cell} { lappend out "$n is a [dict get $e model], not $cell" }
        if {[dict get $e nodes] ne $want} { lappend out "$n on [dict get $e nodes], not $want (its symbol's pins)" }
    }
    return $out
}
# --- the drawing check itself ---------------------------------------------------------
ilma::test "sch helper: the drawing check finds a short, an open pin and a wire end on a crossing" {
    # R1 between a and b; a wire from R1's p to a label a; then faults one by one
    proc draw {fault} {
        ilma::sch::begin
        ilma::sch::device res.sym 0 0 0 0 {name R1 value 1 m 1} {P a M b}
        ilma::sch::device res.sym 200 0 0 0 {name R2 value 1 m 1} {P a M c}
        ilma::sch::path a {0 -30} {0 -60} {200 -60} {200 -30}
        ilma::sch::label {0 -60} a
        switch $fault {
            short { ilma::sch::path b {0 30} {200 30}; ilma::sch::label {0 30} b }
            open { ilma::sch::label {200 30} c }
            cross - tee {
                # b runs across a's wire: a crossing, no joint (as in xschem) ...
                ilma::sch::path b {0 30} {100 30} {100 -100}
                ilma::sch::label {100 -100} b
                ilma::sch::path c {200 30} {260 30}
                ilma::sch::label {260 30} c
                # ... until a wire ends on the crossing
                if {$fault eq "tee"} { ilma::sch::path b {100 -60} {100 -20} }
            }
            none {
                ilma::sch::path b {0 30} {0 60}
                ilma::sch::label {0 60} b
                ilma::sch::path c {200 30} {260 30}
                ilma::sch::label {260 30} c
            }
        }
        ilma::sch::result
    }
    ilma::expect {![catch {draw none}]} "a good drawing is refused: [catch {draw none} m; set m]"
    ilma::expect {[catch {draw short} m] && [string match "*nets b, c joined*" $m]} "short: $m"
    ilma::expect {[catch {draw open} m] && [string match "*no label names net b*" $m]} "open: $m"
    ilma::expect {![catch {draw cross} m]} "a crossing taken for a joint: $m"
    ilma::expect {[catch {draw tee} m] && [string match "*nets a, b joined*" $m]} "a wire end on a crossing: $m"
}

# --- (a) the cells' LVS netlist against the size table ----------------------------------
ilma::test "sch cells: xschem's LVS netlist of ota.sch holds every row of ota_sizes.csv (nets, W, L, ng, m)" {
    ilma::kit
    set net [lvsnet [ilma::root ota ota.sch] lvs]
    set nl [netlist [ilma::slurp $net]]
    set p {}
    foreach cell $::cells {
        ilma::expect {[dict exists $nl subs $cell]} "no .subckt $cell in $net"
        lappend p {*}[cell_problems [dict get $nl subs $cell] $cell 1]
    }
    # the top: the symbol's pins as its ports; the three cells, each on nets named as its
    # symbol's pins, by the names the control scripts read their devices at
    set top [dict get $nl subs ota]
    if {[dict get $top ports] ne [pinnames ota.sym]} { lappend p "ota ports [dict get $top ports], the symbol's [pinnames ota.sym]" }
    lappend p {*}[cells_on_pins [dict get $top cards] [ipath main]]
    if {[dict size [dict get $top cards]] != 3} { lappend p "ota: [dict keys [dict get $top cards]]" }
    ilma::expect {![llength $p]} [join $p "; "]
}

# --- (b) drawn, not listed --------------------------------------------------------------
# A schematic's objects: instances name -> {sym x y rot flip}, wires, lab_pin count.
proc sch_objects {file} {
    set t [ilma::slurp $file]
    set insts [dict create]
    foreach {- sym x y r f name} [regexp -all -inline -line {^C \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) \{name=([^\s\}]+)} $t] {
        dict set insts $name [list $sym $x $y $r $f]
    }
    set wires [lmap {- a b c d} [regexp -all -inline -line {^N (\S+) (\S+) (\S+) (\S+) } $t] {list $a $b $c $d}]
    dict create insts $insts wires $wires labs [regexp -all -line {^C \{lab_pin\.sym\}} $t]
}
# the pins of an instance not on a wire
proc unwired {objs name} {
    lassign [dict get $objs insts $name] sym x y r f
    set out {}
    dict for {pin p} [ilma::sch::pins $sym [ilma::root ota]] {
        lassign [ilma::sch::xf $r $f {*}$p] px py
        set px [expr {$x + $px}]; set py [expr {$y + $py}]
        set on 0
        foreach w [dict get $objs wires] { if {[ilma::sch::On $w $px $py]} { set on 1; break } }
        if {!$on} { lappend out $pin }
    }
    return $out
}
ilma::test "sch cells: drawn with wires; labels only for bulks, far phases and the top's facing supplies" {
    foreach cell [concat $::cells ota] {
        set o [sch_objects [ilma::root ota $cell.sch]]
        set devs [lsearch -all -inline -not -regexp [dict keys [dict get $o insts]] {^[lp]\d+$}]
        set nw [llength [dict get $o wires]]
        set nl [dict get $o labs]
        # a label list has four labels a MOS and no wire; a drawing joins devices by wires
        # and labels at most the bulks that go to a supply far from them
        ilma::expect {$nw >= 2 * [llength $devs]} "$cell: $nw wires for [llength $devs] devices"
        ilma::expect {$nl < [llength $devs]} "$cell: $nl lab_pin labels for [llength $devs] devices"
        foreach d $devs {
            set u [unwired $o $d]
            set sym [lindex [dict get $o insts $d] 0]
            # a MOS may leave its bulk to a label; in the top the core's vss and the CMFB's
            # vdd, which face each other between the two
            set allowed {}
            if {[string match *mos* $sym]} { set allowed B }
            if {$d eq "xcore"} { set allowed vss }
            if {$d eq "xcmfb"} { set allowed vdd }
            foreach p $u { ilma::expect {$p in $allowed} "$cell: $d.$p reaches no wire" }
        }
    }
}
ilma::test "sch cells: no open pin, no unnamed net in the netlists of the cells and the top" {
    ilma::kit
    set net [lvsnet [ilma::root ota ota.sch] lvs]
    foreach cell [concat $::cells ota] {
        set sc [subckt $net $cell]
        set count [dict create]
        dict for {c v} [dict get $sc cards] { foreach n [lindex $v 0] { dict incr count $n } }
        dict for {n k} $count {
            ilma::expect {![regexp {^net\d+$} $n]} "$cell: unnamed net $n"
            ilma::expect {$k >= 2 || $n in [dict get $sc ports]} "$cell: net $n reaches one pin only"
        }
        foreach p [dict get $sc ports] { ilma::expect {[dict exists $count $p]} "$cell: port $p reaches no device" }
    }
}

# --- (c) the committed views are the generators' output ----------------------------------
ilma::test "sch files: the committed cells, symbols and benches equal a fresh generation" {
    ilma::kit
    set d [file join [run] gen]
    file delete -force $d
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d
    exec tclsh [ilma::root ota ota_tb.tcl] -out $d
    set files {}
    foreach c [concat $::cells ota] { lappend files $c.sch $c.sym }
    foreach b $::benches { lappend files $b.sch }
    foreach f $files {
        ilma::expect {[file exists [ilma::root ota $f]]} "no committed ota/$f"
        ilma::expect {[ilma::slurp [ilma::root ota $f]] eq [ilma::slurp [file join $d $f]]} "ota/$f differs from a fresh generation"
    }
    # and a second run gives the same bytes
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d/again
    foreach c [concat $::cells ota] {
        ilma::expect {[ilma::slurp $d/$c.sch] eq [ilma::slurp $d/again/$c.sch]} "$c.sch differs between two runs"
    }
}
ilma::test "sch files: the committed pictures ota/svg are ota_svg.tcl's output of the committed views" {
    ilma::kit
    set d [file join [run] svg]
    exec tclsh [ilma::root ota ota_svg.tcl] -out $d
    foreach n [concat $::cells ota $::benches] {
        ilma::expect {[file exists [ilma::root ota svg $n.svg]]} "no ota/svg/$n.svg"
        ilma::expect {[ilma::slurp [ilma::root ota svg $n.svg]] eq [ilma::slurp $d/$n.svg]} "ota/svg/$n.svg differs from a fresh picture"
    }
}
ilma::test "sch files: a changed size reaches the drawing; a table that the drawing cannot hold is refused" {
    ilma::kit
    set d [file join [run] variant]
    file mkdir $d
    set t [ilma::slurp [ilma::root ota ota_sizes.csv]]
    # M5's L doubled: the netlist follows
    set rows [ota::cell_rows ota_core]
    foreach r $rows { if {[dict get $r dev] eq "M5"} { set l5 [dict get $r l] } }
    set lines {}
    foreach line [split $t \n] {
        if {[string match ota_core,M5,* $line]} {
            set f [split $line ,]
            lset f 4 [expr {2 * $l5}]
            set line [join $f ,]
        }
        lappend lines $line
    }
    ilma::write $d/sizes.csv [join $lines \n]
    exec tclsh [ilma::root ota ota_sch.tcl] -out $d -sizes $d/sizes.csv
    set sc [subckt [lvsnet $d/ota.sch variant_lvs] ota_core]
    lassign [dict get $sc cards MM5] - - p
    ilma::expect {abs([um [dict get $p l]] - 2 * $l5) < 1e-6} "M5 L [dict get $p l], the variant table [expr {2 * $l5}] um"
    # M5's source moved to another net: the wires no longer make the table's nets
    set lines [lmap line [split $t \n] {
        if {[string match ota_core,M5,* $line]} { set f [split $line ,]; lset f 9 f2; join $f , } else { set line }
    }]
    ilma::write $d/bad.csv [join $lines \n]
    set rc [catch {exec tclsh [ilma::root ota ota_sch.tcl] -out $d/bad -sizes $d/bad.csv} msg]
    ilma::expect {$rc && [string match "*nets f1, f2 joined*" $msg]} "a table the drawing does not make: $msg"
}

# --- (d) the planted fault --------------------------------------------------------------
ilma::test "sch fault cmfb_open: the patch puts the core's cmfb input on a net of its own" {
    ilma::kit
    set d [ilma::plant::patched cmfb_open_sch test_sch_cmfb_open]
    # netlisted as any drawing is (xschem exits 0: the core's cmfb pin is inout)
    set net [lvsnet $d/ota/ota.sch fault_lvs]
    set top [subckt $net ota]
    lassign [dict get $top cards Xxcore] n
    ilma::expect {[lindex $n 9] eq "cmfb_open"} "xcore's cmfb on [lindex $n 9]"
    lassign [dict get $top cards Xxcmfb] nc
    ilma::expect {[lindex $nc 4] eq "cmfb"} "xcmfb's cmfb on [lindex $nc 4]"
    set k 0
    dict for {c v} [dict get $top cards] { foreach x [lindex $v 0] { if {$x eq "cmfb_open"} { incr k } } }
    ilma::expect {$k == 1} "cmfb_open reaches $k pins"
    ilma::expect {"cmfb" ni $n} "the core still reaches cmfb: $n"
    # the cells themselves are the good ones
    foreach c $::cells {
        ilma::expect {[ilma::slurp $d/ota/$c.sch] eq [ilma::slurp [ilma::root ota $c.sch]]} "$c.sch changed by the fault"
    }
}

# --- (e) the benches: what ota_bench.tcl's control scripts read from them ----------------
# Each bench netlist is held, property by property, to what the control script that runs
# it reads; values come from the project's own files (ota_params.csv, loop_sizes.csv,
# ota_sizes.csv, the symbols, ota_bench.tcl's tables), never from a copy of the netlist.

# The elements and nets the control scripts name (the test "sch bench names" holds this
# against ota_bench.tcl's text): the differential input and output they read, the supply
# whose current they record, dc's swept Vid, swing's servo target, noise's input source,
# the loop probe's sides {V I x y} (x the OTA input, y the output it feeds back from)
# and the CMFB loop probe's {V I x y} (x the sinks' side, y the CMFB's output).
set ctl {
    in {inp inn} out {outp outn} supply Vdd vid Vid target Vtgt noise_in Vacp
    probe {{Vpp Ipp inn outp} {Vpn Ipn inp outn}}
    cmprobe {Vcmp Icmp cmfbb cmfba}
}
# the lowest frequency at which the ac, noise and probe scripts read a gain
set f_low 1.0

# What each bench must hold beyond what every bench holds (the OTA on its pins, the
# cells' sizes, parameters defined, the supplies), as property -> argument; prop_NAME
# checks each:
#   phase N     the four clocks held in phase N with their complements (phase 1 keeps
#               the CMFB's switched capacitors off the outputs, so the load is cl, the
#               loop's smallest; the CMFB loop's probe runs in phase 2, where they close it)
#   clocked     the four clocks running, non-overlapping, as the cmfb script samples them
#   load P      capacitors of {P} from each output to ground
#   feedback K  each output back to the input it moves against: K = L or R for DC only
#               (through an inductor / a resistor), V for a source alone (unity gain)
#   drive M     ac through capacitors into the inputs: M differential or one_side
#   ac NAMES    the only sources that carry an ac value
#   vid, incm, probe, servo, integrator, ripple, cmprobe: one bench's own (see the procs)
set needs {
    ota_tb_ac     {phase 1 load cl feedback L drive differential ac {Vacp Vacn}}
    ota_tb_noise  {phase 1 load cl feedback L drive one_side ac {Vacp}}
    ota_tb_dc     {phase 1 load cl vid {} incm {} ac {}}
    ota_tb_loop   {phase 1 load cl feedback V probe {} ac {}}
    ota_tb_swing  {phase 1 load cl servo {} incm {} ac {}}
    ota_tb_slew   {phase 1 load cs2 feedback R integrator {} ac {}}
    ota_tb_psrr   {phase 1 load cl feedback V ripple {} ac {Vdd}}
    ota_tb_cmfb   {clocked {} load cl feedback V ac {}}
    ota_tb_cmloop {phase 2 load cl feedback V cmprobe {} ac {}}
}
set always {ota {} sizes {} params {} supplies {}}

# --- values -------------------------------------------------------------------------------
set suffix {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
# the pieces of an expression: {num value} {name id} {call fn} {op char}
proc lex {s} {
    set out {}
    while {$s ne ""} {
        if {[regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $s m num sfx]} {
            lappend out [list num [expr {double($num) * [dict get $::suffix [string tolower $sfx]]}]]
        } elseif {[regexp {^([A-Za-z_]\w*)(\s*\()?} $s m id call]} {
            lappend out [list [expr {$call ne "" ? "call" : "name"}] $id]
        } else {
            set m [string index $s 0]
            lappend out [list op $m]
        }
        set s [string range $s [string length $m] end]
    }
    return $out
}
# the parameter names an expression reads
proc names_in {s} { lmap t [lex $s] { if {[lindex $t 0] ne "name"} continue; lindex $t 1 } }
# The value of a netlist number or expression under parameters pv (name -> value):
# SPICE suffixes, {..} as parentheses; an undefined name is an error that names it.
proc ev {s pv} {
    set x ""
    foreach t [lex [string map {\{ ( \} )} [string trim $s]]] {
        lassign $t k v
        switch $k {
            num { append x "($v)" }
            name {
                if {![dict exists $pv $v]} { error "undefined parameter $v" }
                append x "(double([dict get $pv $v]))"
            }
            call {
                if {$v ni {sqrt exp abs min max pow}} { error "function $v() in \"$s\" is not read by these checks" }
                append x "$v\("
            }
            op { append x $v }
        }
    }
    if {[catch {expr $x} r]} { error "cannot evaluate \"$s\": $r" }
    return $r
}
# a B source's expression at node voltages volts (net -> V): v(a) and v(a,b) read them
proc bev {x volts pv} {
    while {[regexp -nocase {v\(\s*([^,()\s]+)\s*(?:,\s*([^()\s]+)\s*)?\)} $x m a b]} {
        foreach n [list $a $b] {
            if {$n ne "" && ![dict exists $volts $n]} { error "reads v($n), a net this check does not set" }
        }
        set v [dict get $volts $a]
        if {$b ne ""} { set v [expr {$v - [dict get $volts $b]}] }
        set x [string map [list $m "($v)"] $x]
    }
    ev $x $pv
}
# equal to 1e-9 of the larger
proc eqv {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b)) + 1e-30} }

# The parameters ota_bench.tcl defines for a bench schematic, name -> value: the typical
# corner's vdd, ota_params.csv, and the loop's figures (lwant) that every bench it runs
# on this schematic takes.
proc bench_params {sch} {
    ilma::spec::load
    set pv [dict create vdd [dict get [ilma::spec::corner tt] vdd]]
    foreach r [ota::params] { dict set pv [dict get $r name] [dict get $r value] }
    set lwant $ota::bench_loop
    set schs $ota::bench_sch
    set loopnames {}; set first 1
    dict for {b s} $schs {
        if {$s ne $sch} continue
        if {![dict exists $lwant $b]} { error "ota/ota_files.tcl: bench $b has no entry in ota::bench_loop" }
        set w [dict get $lwant $b]
        set loopnames [expr {$first ? $w : [lmap n $loopnames { if {$n ni $w} continue; set n }]}]
        set first 0
    }
    if {$first} { error "ota/ota_bench.tcl runs no bench on $sch" }
    set lsz [loop::sizes]
    foreach n $loopnames { dict set pv $n [loop::get $lsz $n loop/loop_sizes.csv] }
    return $pv
}
# The same names, each value scaled by its own factor: a check that holds under both
# sets holds for the expression, not for a number typed where a parameter belongs.
proc scaled {pv} {
    set k 0
    dict map {n v} $pv { expr {$v * (1.0 + 0.0173 * [incr k])} }
}

# A bench's netlist as the checks read it: the netlist, its bench and both parameter sets.
proc bench_nl {b text} {
    set nl [netlist $text]
    set pv [bench_params $b]
    dict set nl bench $b
    dict set nl envs [list $pv [scaled $pv]]
    return $nl
}
# the committed bench, netlisted by xschem headless (once)
proc bench {b} {
    if {![info exists ::bench_nl($b)]} {
        set net [ilma::xschem [ilma::root ota $b.sch] [file join [run] bench_$b] bench]
        set ::bench_nl($b) [bench_nl $b [ilma::slurp $net]]
    }
    return $::bench_nl($b)
}
# A committed bench's netlist with faults planted: each {re replacement} must match.
proc planted {b edits} {
    set t [dict get [bench $b] text]
    foreach {re to} $edits {
        # \n in a replacement is a line break, as in the regexp
        if {![regsub -- $re $t [string map [list \\n \n] $to] t]} { error "plant: \"$re\" is not in $b's netlist" }
    }
    bench_nl $b $t
}

# --- elements -----------------------------------------------------------------------------
proc el {nl name} {
    if {![dict exists $nl top $name]} { error "no element $name (ota_bench.tcl reads it by name)" }
    dict get $nl top $name
}
# the top's elements of a kind on the nodes, in this order
proc on {nl kind nodes} {
    set out {}
    dict for {n e} [dict get $nl top] {
        if {[dict get $e kind] eq $kind && [dict get $e nodes] eq $nodes} { lappend out $n }
    }
    return $out
}
# ... on the two nodes in either order
proc between {nl kind a b} { lsort -unique [concat [on $nl $kind [list $a $b]] [on $nl $kind [list $b $a]]] }
# ... of two nodes with one on net: name -> the other node
proc touching {nl kind net} {
    set out [dict create]
    dict for {n e} [dict get $nl top] {
        if {[dict get $e kind] ne $kind || [llength [dict get $e nodes]] != 2} continue
        lassign [dict get $e nodes] a b
        if {$a eq $net} { dict set out $n $b } elseif {$b eq $net} { dict set out $n $a }
    }
    return $out
}
# exactly one name of a list, or an error saying what was looked for
proc one {names what} {
    if {[llength $names] != 1} { error "[expr {[llength $names] ? "[llength $names] elements ([join $names {, }])" : "nothing"}] where $what" }
    lindex $names 0
}
# A V or I source's specification: dc, ac {mag phase}, fn (pulse, sin) and fargs.
proc src {e} {
    set s [dict create dc "" ac "" fn "" fargs {}]
    set a [dict get $e args]
    for {set i 0} {$i < [llength $a]} {incr i} {
        set w [lindex $a $i]
        if {[string tolower $w] eq "dc"} {
            dict set s dc [lindex $a [incr i]]
        } elseif {[string tolower $w] eq "ac"} {
            set mag [lindex $a [incr i]]; set ph 0
            if {$i + 1 < [llength $a] && ![regexp -nocase {^(dc|ac|\w+\(.*)$} [lindex $a $i+1]]} { set ph [lindex $a [incr i]] }
            dict set s ac [list $mag $ph]
        } elseif {[regexp {^(\w+)\((.*)\)$} $w -> fn inner]} {
            dict set s fn [string tolower $fn]
            dict set s fargs [words $inner]
        } elseif {$i == 0} {
            dict set s dc $w
        } else {
            error "[dict get $e name]: \"$w\" is not read by these checks"
        }
    }
    return $s
}
# a source's DC value (its pulse's or sine's first value when no dc is given), or 0
proc dcof {e pv} {
    set s [src $e]
    if {[dict get $s dc] ne ""} { return [ev [dict get $s dc] $pv] }
    if {[dict get $s fn] ne ""} { return [ev [lindex [dict get $s fargs] 0] $pv] }
    return 0.0
}
# a source's ac value as {re im}
proc acval {e pv} {
    set a [dict get [src $e] ac]
    if {$a eq ""} { return {0.0 0.0} }
    lassign $a m ph
    set m [ev $m $pv]; set ph [expr {[ev $ph $pv] * acos(-1) / 180.0}]
    list [expr {$m * cos($ph)}] [expr {$m * sin($ph)}]
}
# a two-node element's value (C, L, R) times its m
proc valof {e pv} {
    set m [expr {[dict exists $e params m] ? [ev [dict get $e params m] $pv] : 1.0}]
    expr {[ev [lindex [dict get $e args] 0] $pv] * $m}
}
# The OTA output that moves against input in, from ota_sizes.csv: the device that input
# gates drives, at its drain, the source of a cascode whose drain is an output pin.
proc inverting {in} {
    set rows [ota::cell_rows ota_core]
    set outs [dict keys [dict filter [pindirs ota_core.sym] value out]]
    foreach r $rows {
        if {[dict get $r g] ne $in} continue
        foreach c $rows {
            if {[dict get $c s] eq [dict get $r d] && [dict get $c d] in $outs} { return [dict get $c d] }
        }
    }
    error "ota_sizes.csv: no path from $in to an output"
}

# --- running a check ----------------------------------------------------------------------
proc bad {msg} { lappend ::problems $msg }
# the elements a check has accounted for
proc held {args} { foreach n $args { dict set ::held $n 1 } }
# the problems one property check finds (a missing element is one, too)
proc problems {prop nl arg} {
    set ::problems {}
    if {[catch {prop_$prop $nl $arg} m]} { bad $m }
    lsort -unique $::problems
}
# Every property of a bench, then the elements that none of them accounted for: each
# element must serve what the control script reads, so a stray one is a fault.
proc bench_problems {nl} {
    set b [dict get $nl bench]
    set ::held [dict create]
    set out {}
    foreach {prop arg} [concat $::always [dict get $::needs $b]] {
        foreach p [problems $prop $nl $arg] { lappend out "$prop: $p" }
    }
    foreach n [dict keys [dict get $nl top]] {
        if {![dict exists $::held $n]} { lappend out "$n: an element no check accounts for" }
    }
    foreach n [dict get $nl dups] { lappend out "$n: named twice" }
    return $out
}

# --- the properties -----------------------------------------------------------------------
# The OTA on nets named as its symbol's pins, and inside it the three cells on theirs;
# ota_tb_cmloop holds the cells itself, the CMFB node broken by the probe: the sinks'
# gates (the core's cmfb pin) on the probe's x side, the CMFB's output on its y side.
proc prop_ota {nl arg} {
    if {[dict get $nl bench] eq "ota_tb_cmloop"} {
        lassign [dict get $::ctl cmprobe] - - x y
        set paths [ipath cmloop]
        foreach p [cells_on_pins [dict get $nl top] $paths [dict create ota_core [list cmfb $x] ota_cmfb [list cmfb $y]]] { bad $p }
        dict for {cell path} $paths { held [card_named [dict get $nl top] $path] }
        return
    }
    set paths [ipath main]
    set xota [lindex [split [lindex [dict values $paths] 0] .] 0]
    set n [card_named [dict get $nl top] $xota]
    if {$n eq ""} { error "no instance $xota of ota (ota_bench.tcl reads the devices at [dict values $paths])" }
    held $n
    set e [dict get $nl top $n]
    if {[dict get $e model] ne "ota"} { bad "$n is a [dict get $e model], not ota" }
    if {[dict get $e nodes] ne [pinnames ota.sym]} { bad "$n on [dict get $e nodes], not [pinnames ota.sym] (its symbol's pins)" }
    if {![dict exists $nl subs ota]} { error "no .subckt ota" }
    set sc [dict get $nl subs ota]
    if {[dict get $sc ports] ne [pinnames ota.sym]} { bad "ota ports [dict get $sc ports], the symbol's [pinnames ota.sym]" }
    foreach p [cells_on_pins [dict get $sc cards] $paths] { bad "in ota: $p" }
    if {[dict size [dict get $sc cards]] != 3} { bad "ota holds [dict keys [dict get $sc cards]], not the three cells" }
}

# each cell's subcircuit holds the rows of ota_sizes.csv
proc prop_sizes {nl arg} {
    foreach cell $::cells {
        if {![dict exists $nl subs $cell]} { bad "no .subckt $cell"; continue }
        foreach p [cell_problems [dict get $nl subs $cell] $cell 0] { bad $p }
    }
}

# every {name} of a line is a parameter that ota_bench.tcl defines for the bench
proc prop_params {nl arg} {
    set pv [lindex [dict get $nl envs] 0]
    foreach line [split [dict get $nl text] \n] {
        if {[regexp {^\s*\*} $line]} continue
        foreach {- x} [regexp -all -inline {\{([^{}]*)\}} $line] {
            foreach id [names_in $x] {
                if {![dict exists $pv $id]} {
                    bad "[lindex [split $line] 0] uses {$id}, which ota_bench.tcl does not define for [dict get $nl bench]"
                }
            }
        }
    }
}

# The supplies: Vdd (the scripts record its current) at vdd, vss at ground, the
# reference current into the iref pin, vocm at its value.
proc prop_supplies {nl arg} {
    set sup [dict get $::ctl supply]
    set e [el $nl $sup]
    held $sup
    if {[dict get $e kind] ne "V" || [dict get $e nodes] ne {vdd 0}} { bad "$sup is [dict get $e kind] on [dict get $e nodes], not a V source from vdd to ground" }
    foreach {kind nodes ref what} {
        V {vdd 0} vdd "the supply" V {vss 0} 0 "vss at ground" I {vdd iref} iref "the reference current into iref"
        V {vocm 0} vocm "the output common mode"} {
        set n [one [on $nl $kind $nodes] "$kind on $nodes gives $what"]
        held $n
        foreach pv [dict get $nl envs] {
            set v [dcof [dict get $nl top $n] $pv]
            if {![eqv $v [ev $ref $pv]]} { bad "$n gives $what as [format %.6g $v], not {$ref} = [ev $ref $pv]"; break }
        }
    }
}

# the source that holds net against ground
proc clock_source {nl net} {
    set n [one [on $nl V [list $net 0]] "a V source holds $net against ground"]
    held $n
    return $n
}
# Phase p held: phi_p at vdd, the other phase at 0, each complement vdd minus its phase.
proc prop_phase {nl p} {
    set q [expr {3 - $p}]
    foreach pv [dict get $nl envs] {
        set vdd [ev vdd $pv]
        foreach {ph level} [list phi$p $vdd phi$q 0.0] {
            foreach net [list $ph ${ph}b] want [list $level [expr {$vdd - $level}]] {
                set e [dict get $nl top [clock_source $nl $net]]
                if {[dict get [src $e] fn] ne ""} { bad "[dict get $e name] runs [dict get [src $e] fn]: the bench holds phase $p"; continue }
                set v [dcof $e $pv]
                if {![eqv $v $want]} { bad "[dict get $e name] holds $net at [format %.6g $v] V, not [format %.6g $want] (phase $p held, vdd [format %.6g $vdd])" }
            }
        }
        if {[llength $::problems]} break
    }
}

# A pulse's value at t: {v1 v2 td tr tf pw per} as SPICE's.
proc pulse_at {p t} {
    lassign $p v1 v2 td tr tf pw per
    if {$t < $td} { return $v1 }
    set t [expr {fmod($t - $td, $per)}]
    if {$t < $tr} { return [expr {$v1 + ($v2 - $v1) * $t / $tr}] }
    if {$t < $tr + $pw} { return $v2 }
    if {$t < $tr + $pw + $tf} { return [expr {$v2 + ($v1 - $v2) * ($t - $tr - $pw) / $tf}] }
    return $v1
}
# The clocks running (ota_tb_cmfb), their pulse() evaluated: levels 0 and vdd, period
# t_period; each complement the inverse of its phase; phi1 and phi2 never both off 0;
# the gap between one's fall and the other's rise t_nov at half swing; each phase leaving
# vdd where the cmfb script takes its phase-end samples (2 ns before (k+1/2) T - t_nov/2
# for phase 1, (k+1) T - t_nov/2 for phase 2). 1 ps is a thousandth of the script's step.
proc prop_clocked {nl arg} {
    set tol 1e-12
    foreach pv [dict get $nl envs] {
        set vdd [ev vdd $pv]; set T [ev t_period $pv]; set tn [ev t_nov $pv]
        set p [dict create]
        foreach net {phi1 phi1b phi2 phi2b} {
            set s [src [dict get $nl top [clock_source $nl $net]]]
            if {[dict get $s fn] ne "pulse" || [llength [dict get $s fargs]] != 7} {
                error "$net: not a pulse() of seven values: [dict get $s fn]([dict get $s fargs])"
            }
            dict set p $net [lmap a [dict get $s fargs] { ev $a $pv }]
            lassign [dict get $p $net] v1 v2 - - - - per
            if {![eqv [expr {min($v1, $v2)}] 0.0] || ![eqv [expr {max($v1, $v2)}] $vdd]} { bad "$net swings $v1 to $v2, not 0 to vdd $vdd" }
            if {![eqv $per $T]} { bad "$net has a period of $per s, not t_period $T" }
        }
        # the breakpoints of every pulse over three periods, and the midpoints between
        set ts [list 0.0 [expr {3 * $T}]]
        dict for {net q} $p {
            lassign $q v1 v2 td tr tf pw per
            for {set k 0} {$k <= 3} {incr k} {
                foreach d [list 0 $tr [expr {$tr + $pw}] [expr {$tr + $pw + $tf}]] {
                    set t [expr {$td + $k * $per + $d}]
                    if {$t <= 3 * $T} { lappend ts $t }
                }
            }
        }
        set ts [lsort -real -unique $ts]
        set all {}
        foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] { lappend all $a [expr {($a + $b) / 2}] }
        lappend all [lindex $ts end]
        set v [dict create]
        foreach net {phi1 phi1b phi2 phi2b} { dict set v $net [lmap t $all { pulse_at [dict get $p $net] $t }] }
        set eps [expr {1e-6 * $vdd}]
        foreach ph {phi1 phi2} {
            foreach t $all a [dict get $v $ph] b [dict get $v ${ph}b] {
                if {abs($b - ($vdd - $a)) > $eps} { bad "${ph}b is not the complement of $ph at [format %.4g $t] s ($b V against $a V)"; break }
            }
        }
        foreach t $all a [dict get $v phi1] b [dict get $v phi2] {
            if {$a > $eps && $b > $eps} { bad "phi1 and phi2 overlap at [format %.6g $t] s"; break }
        }
        # half-swing crossings {t dir}, exact between breakpoints (the pulses are linear)
        set cross [dict create phi1 {} phi2 {}]
        set leave [dict create phi1 {} phi2 {}]
        foreach ph {phi1 phi2} {
            set w [dict get $v $ph]
            for {set i 0} {$i < [llength $all] - 1} {incr i} {
                set t1 [lindex $all $i]; set t2 [lindex $all $i+1]
                set a [lindex $w $i]; set b [lindex $w $i+1]
                if {($a - $vdd / 2) * ($b - $vdd / 2) < 0} {
                    dict lappend cross $ph [list [expr {$t1 + ($t2 - $t1) * ($vdd / 2 - $a) / ($b - $a)}] [expr {$b > $a ? "rise" : "fall"}]]
                }
                if {$a >= $vdd - $eps && $b < $vdd - $eps} { dict lappend leave $ph $t1 }
            }
        }
        foreach {a b} {phi1 phi2 phi2 phi1} {
            set n 0
            foreach c [dict get $cross $a] {
                lassign $c tf dir
                if {$dir ne "fall" || $tf > 2 * $T} continue
                foreach r [dict get $cross $b] {
                    lassign $r tr dir2
                    if {$dir2 ne "rise" || $tr <= $tf} continue
                    incr n
                    if {abs($tr - $tf - $tn) > $tol} { bad "$a falls at [format %.10g $tf] s, $b rises [format %.10g [expr {$tr - $tf}]] s later: not separated by t_nov $tn" }
                    break
                }
            }
            if {!$n} { bad "no $b rise after a $a fall: the phases do not alternate" }
        }
        foreach {ph off} [list phi1 [expr {$T / 2}] phi2 $T] {
            set l [dict get $leave $ph]
            if {[llength $l] < 2} { bad "$ph leaves vdd [llength $l] times in three periods" }
            foreach t $l {
                set want [expr {$off - $tn / 2 + round(($t - $off + $tn / 2) / $T) * $T}]
                if {abs($t - $want) > $tol} { bad "$ph leaves vdd at [format %.10g $t] s, not at [format %.10g $want] s where the control script samples its phase's end" }
            }
        }
        if {[llength $::problems]} break
    }
}

# capacitors of {p} from each output to ground, no more, no less
proc prop_load {nl p} {
    foreach out [dict get $::ctl out] {
        set cs [between $nl C $out 0]
        if {![llength $cs]} { bad "no load capacitor on $out"; continue }
        held {*}$cs
        foreach pv [dict get $nl envs] {
            set c 0.0
            foreach n $cs { set c [expr {$c + [valof [dict get $nl top $n] $pv]}] }
            if {![eqv $c [ev $p $pv]]} { bad "$out is loaded by [join $cs {, }] = [format %.6g $c] F, not {$p} = [ev $p $pv] F"; break }
        }
    }
}

# the capacitors on input in from a node that is neither an output nor ground: name -> node
proc coupling {nl in} {
    dict filter [touching $nl C $in] script {n m} { expr {$m ni [concat [dict get $::ctl out] 0]} }
}
# Each output back to the input it moves against, so that the loop is negative and the
# input sits at vicm when the output sits at vocm. kind L: through an inductor in series
# with a DC source, open at the lowest frequency read (the feedback passes at most 1e-6
# of the drive there, so a gain of up to 100 dB reads within 10 %); kind R: through a
# resistor, which over the slew script's run (3 t_settle) bleeds at most 1e-5 of the
# integrating capacitor's charge; kind V: a source alone.
proc prop_feedback {nl kind} {
    foreach in [dict get $::ctl in] {
        set out [inverting $in]
        if {$kind eq "V"} {
            set v [one [between $nl V $in $out] "a V source joins $in to $out (the output that moves against it)"]
            set z ""; set m $out
        } else {
            set chains {}
            dict for {z m} [touching $nl $kind $out] {
                foreach v [between $nl V $m $in] { lappend chains [list $z $m $v] }
            }
            lassign [one $chains "$kind from $out in series with a V source to $in ($out moves against $in)"] z m v
            held $z
        }
        held $v
        set e [dict get $nl top $v]
        foreach pv [dict get $nl envs] {
            # v(+) - v(-) = dc: the input sits at the output's DC minus it, or plus it
            set d [dcof $e $pv]
            set vin [expr {[ev vocm $pv] + ([lindex [dict get $e nodes] 0] eq $in ? $d : -$d)}]
            if {![eqv $vin [ev vicm $pv]]} { bad "$v puts $in at [format %.6g $vin] V when $out sits at vocm, not at vicm [ev vicm $pv]"; break }
        }
        set pv [lindex [dict get $nl envs] 0]
        if {$kind eq "L"} {
            set cc 0.0
            dict for {c -} [coupling $nl $in] { set cc [expr {$cc + [valof [dict get $nl top $c] $pv]}] }
            if {$cc <= 0} { bad "$in: no drive capacitor against which to weigh $z"; continue }
            set w [expr {2 * acos(-1) * $::f_low}]
            set beta [expr {1.0 / ($w * $w * [valof [dict get $nl top $z] $pv] * $cc)}]
            if {$beta > 1e-6} { bad "$z: at $::f_low Hz the feedback passes [format %.3g $beta] of the drive on $in (at most 1e-6): the gain read there is not open-loop" }
        }
        if {$kind eq "R"} {
            set ci 0.0
            foreach c [between $nl C $in $out] { set ci [expr {$ci + [valof [dict get $nl top $c] $pv]}] }
            if {$ci <= 0} { bad "$in: no integrating capacitor to $out against which to weigh $z"; continue }
            set bleed [expr {3 * [ev t_settle $pv] / ([valof [dict get $nl top $z] $pv] * $ci)}]
            if {$bleed > 1e-5} { bad "$z bleeds [format %.3g $bleed] of the integrator's charge over the run (at most 1e-5)" }
        }
    }
}

# The ac drive: a capacitor into each input from a source to ground, large against the
# OTA's input capacitance (cp_in, loop_sizes.csv: the drive reaches the input within
# 0.1 %). differential: equal and opposite ac values (the ac script divides by
# v(inp)-v(inn)); one_side: only the noise script's input source carries ac, and of 1
# (it refers the output noise to that source).
proc prop_drive {nl mode} {
    set pv [lindex [dict get $nl envs] 0]
    set cp [loop::get [loop::sizes] cp_in loop/loop_sizes.csv]
    set src {}
    foreach in [dict get $::ctl in] {
        set cs [coupling $nl $in]
        set c [one [dict keys $cs] "a capacitor drives $in"]
        set s [one [on $nl V [list [dict get $cs $c] 0]] "a V source drives $c from ground"]
        held $c $s
        set cv [valof [dict get $nl top $c] $pv]
        if {$cv < 1e3 * $cp} { bad "$c couples $in by $cv F, under 1e3 times the OTA's input capacitance cp_in $cp F" }
        dict set src $s [acval [dict get $nl top $s] $pv]
    }
    lassign [dict values $src] a b
    set ma [expr {hypot([lindex $a 0], [lindex $a 1])}]
    switch $mode {
        differential {
            set sum [expr {hypot([lindex $a 0] + [lindex $b 0], [lindex $a 1] + [lindex $b 1])}]
            if {$ma == 0 || $sum > 1e-9 * $ma} { bad "[join [dict keys $src] { and }] carry ac $a and $b: not a differential drive (equal and opposite)" }
        }
        one_side {
            set in [dict get $::ctl noise_in]
            if {![dict exists $src $in]} { bad "the noise script's input $in does not drive an input (drives: [dict keys $src])"; return }
            dict for {s v} $src {
                set m [expr {hypot([lindex $v 0], [lindex $v 1])}]
                if {$s eq $in && !([eqv [lindex $v 0] 1.0] && abs([lindex $v 1]) < 1e-12)} { bad "$s carries ac $v, not the unit drive the noise is referred to" }
                if {$s ne $in && $m != 0} { bad "$s carries ac $v: the drive is on one side only, $in" }
            }
        }
        default { error "drive $mode: differential or one_side" }
    }
}

# the sources that carry an ac value are exactly names (the scripts set ac themselves
# where they need it, on the probes)
proc prop_ac {nl names} {
    set pv [lindex [dict get $nl envs] 0]
    set got {}
    dict for {n e} [dict get $nl top] {
        if {[dict get $e kind] ni {V I}} continue
        lassign [acval $e $pv] re im
        if {$re != 0 || $im != 0} { lappend got $n }
    }
    if {[lsort $got] ne [lsort $names]} { bad "ac on [expr {[llength $got] ? [join [lsort $got] {, }] : "no source"}], where the bench wants it on [expr {[llength $names] ? [join [lsort $names] {, }] : "none"}]" }
}

# dc: the swept source across the inputs, + on the input whose rise lifts outp, as the
# script's (vod[2]-vod[0])/20u reads it, at 0
proc prop_vid {nl arg} {
    set vid [dict get $::ctl vid]
    set e [el $nl $vid]
    held $vid
    lassign [dict get $::ctl in] a b
    set pos [expr {[inverting $a] eq [lindex [dict get $::ctl out] 1] ? $a : $b}]
    set neg [expr {$pos eq $a ? $b : $a}]
    if {[dict get $e kind] ne "V" || [dict get $e nodes] ne [list $pos $neg]} {
        bad "$vid is [dict get $e kind] on [dict get $e nodes], not a V source + on $pos (which lifts [lindex [dict get $::ctl out] 0]) and - on $neg"
    }
    if {[dcof $e [lindex [dict get $nl envs] 0]] != 0} { bad "$vid is not at 0, the middle of the script's sweep" }
}

# the inputs' common mode: one input held at vicm against ground
proc prop_incm {nl arg} {
    set c {}
    foreach in [dict get $::ctl in] { lappend c {*}[on $nl V [list $in 0]] }
    set n [one $c "a V source holds an input against ground"]
    held $n
    foreach pv [dict get $nl envs] {
        if {![eqv [dcof [dict get $nl top $n] $pv] [ev vicm $pv]]} { bad "$n holds the input at [dcof [dict get $nl top $n] $pv] V, not vicm [ev vicm $pv]"; break }
    }
}

# The loop probe as ilma::loopgain_ctl needs it: on each side the series source + on the
# input (x) and - on the output that feeds back to it (y), the shunt current source into
# x, both at DC alone (the script sets their ac); the sources' sines for the tran script
# about their DC, of opposite amplitudes, one frequency.
proc prop_probe {nl arg} {
    set pv [lindex [dict get $nl envs] 0]
    set sines {}
    foreach side [dict get $::ctl probe] {
        lassign $side v i x y
        if {[inverting $x] ne $y} { error "the table's probe side $side: $y is not the output that moves against $x" }
        set ev_ [el $nl $v]; set ei [el $nl $i]
        held $v $i
        if {[dict get $ev_ kind] ne "V" || [dict get $ev_ nodes] ne [list $x $y]} { bad "$v is [dict get $ev_ kind] on [dict get $ev_ nodes], not a V source + on $x, - on $y" }
        if {[dict get $ei kind] ne "I" || [dict get $ei nodes] ne [list 0 $x]} { bad "$i is [dict get $ei kind] on [dict get $ei nodes], not a current source into $x" }
        if {[dcof $ei $pv] != 0} { bad "$i carries DC current [dcof $ei $pv]" }
        set s [src $ev_]
        if {[dict get $s fn] ne "sin" || [llength [dict get $s fargs]] < 3} { bad "$v: no sin(offset amplitude frequency) for the tran script"; continue }
        lassign [lmap a [lrange [dict get $s fargs] 0 2] { ev $a $pv }] off amp f
        if {![eqv $off [dcof $ev_ $pv]]} { bad "$v's sine is about $off, not its DC [dcof $ev_ $pv]" }
        lappend sines $v $amp $f
    }
    lassign $sines va aa fa vb ab fb
    if {$aa == 0 || ![eqv $aa [expr {-$ab}]]} { bad "$va and $vb swing $aa and $ab: not opposite" }
    if {![eqv $fa $fb]} { bad "$va and $vb at $fa and $fb Hz" }
}

# The swing servo: Vtgt's net read by a B source on the outputs, whose node controls an
# E source across the inputs; together vid rises with the target and falls with vod
# (negative feedback: vod rises with vid), equally, so that vod settles at the target,
# blind to the outputs' common mode, with a gain of 1 or more ahead of the OTA's (with
# its 60 dB, vod holds the target within 0.1 %).
proc prop_servo {nl arg} {
    set pv [lindex [dict get $nl envs] 0]
    set tv [dict get $::ctl target]
    set t [el $nl $tv]
    held $tv
    if {[dict get $t kind] ne "V" || [lindex [dict get $t nodes] 1] ne "0"} { error "$tv is not a V source against ground" }
    set tn [lindex [dict get $t nodes] 0]
    set bs {}
    dict for {n e} [dict get $nl top] {
        if {[dict get $e kind] eq "B" && [regexp -nocase "v\\(\\s*$tn\\s*\\)" [join [dict get $e args]]]} { lappend bs $n }
    }
    set b [one $bs "a B source reads v($tn)"]
    held $b
    set be [dict get $nl top $b]
    if {![regexp {^V\s*=\s*(.+)$} [join [dict get $be args]] -> x]} { error "$b: not V = expression" }
    if {[lindex [dict get $be nodes] 1] ne "0"} { bad "$b is not against ground" }
    set k [lindex [dict get $be nodes] 0]
    set es {}
    dict for {n e} [dict get $nl top] {
        if {[dict get $e kind] eq "E" && [lrange [dict get $e nodes] 2 3] eq [list $k 0]} { lappend es $n }
    }
    set en [one $es "an E source is controlled by $b's node $k"]
    held $en
    set e [dict get $nl top $en]
    lassign [dict get $::ctl in] inp inn
    lassign [dict get $::ctl out] outp outn
    set pos [expr {[inverting $inp] eq $outn ? $inp : $inn}]
    set neg [expr {$pos eq $inp ? $inn : $inp}]
    set s [expr {[lrange [dict get $e nodes] 0 1] eq [list $pos $neg] ? 1 : ([lrange [dict get $e nodes] 0 1] eq [list $neg $pos] ? -1 : 0)}]
    if {!$s} { bad "$en drives [lrange [dict get $e nodes] 0 1], not the inputs"; return }
    set g [expr {$s * [ev [lindex [dict get $e args] 0] $pv]}]
    set d 1e-3
    set v0 [vid_of $x $tn 0 0 0 $g $pv]
    set dt [expr {([vid_of $x $tn $d 0 0 $g $pv] - $v0) / $d}]
    set dv [expr {([vid_of $x $tn 0 [expr {$d / 2}] [expr {-$d / 2}] $g $pv] - $v0) / $d}]
    set dc [expr {([vid_of $x $tn 0 $d $d $g $pv] - $v0) / $d}]
    if {$dv >= 0} { bad "the servo moves vid by $dv per volt of vod: it pushes vod away from its target" } \
    elseif {-$dv < 1.0} { bad "the servo's gain [format %.4g [expr {-$dv}]] is under 1" }
    if {abs($dt + $dv) > 1e-6 * abs($dv)} { bad "vid moves $dt per volt of target and $dv per volt of vod: vod does not settle at the target" }
    if {abs($dc) > 1e-6 * abs($dv)} { bad "the servo reads the outputs' common mode ($dc per volt)" }
}

# the servo's vid (+ on the input that lifts outp) for a target, outp and outn
proc vid_of {x tn tg op on g pv} {
    lassign [dict get $::ctl out] outp outn
    expr {$g * [bev $x [dict create $tn $tg $outp $op $outn $on] $pv]}
}

# The slew bench's first integrator: on each side ci1 from the output back to the input
# it moves against, cs1 into the input from a source that steps at time 0 and holds for
# the script's run (3 t_settle), the steps opposite, so that the charge moves vod by
# step1_max (the script refuses a step 1 % off it).
proc prop_integrator {nl arg} {
    foreach pv [dict get $nl envs] {
        set n0 [llength $::problems]
        set steps {}; set dvod 0.0
        foreach in [dict get $::ctl in] {
            set out [inverting $in]
            set ci [one [between $nl C $in $out] "a capacitor integrates from $out to $in"]
            set cs [one [dict keys [coupling $nl $in]] "a capacitor samples into $in"]
            set node [dict get [coupling $nl $in] $cs]
            set vs [one [on $nl V [list $node 0]] "a V source steps $cs"]
            held $ci $cs $vs
            set vci [valof [dict get $nl top $ci] $pv]; set vcs [valof [dict get $nl top $cs] $pv]
            if {![eqv $vci [ev ci1 $pv]]} { bad "$ci is [format %.6g $vci] F, not ci1 [ev ci1 $pv]" }
            if {![eqv $vcs [ev cs1 $pv]]} { bad "$cs is [format %.6g $vcs] F, not cs1 [ev cs1 $pv]" }
            set s [src [dict get $nl top $vs]]
            if {[dict get $s fn] ne "pulse" || [llength [dict get $s fargs]] != 7} { bad "$vs: not a pulse() of seven values"; continue }
            lassign [lmap a [dict get $s fargs] { ev $a $pv }] v1 v2 td tr tf pw per
            if {[dict get $s dc] ne "" && ![eqv [ev [dict get $s dc] $pv] $v1]} { bad "$vs starts at $v1, not at its DC" }
            if {$td != 0 || $tr + $pw < 3 * [ev t_settle $pv]} { bad "$vs does not step at 0 and hold for 3 t_settle" }
            lappend steps $vs [expr {$v2 - $v1}]
            # the charge (v2 - v1) cs through the virtual ground onto ci: out moves against it
            set dout [expr {-($v2 - $v1) * $vcs / $vci}]
            set dvod [expr {$dvod + ($out eq [lindex [dict get $::ctl out] 0] ? $dout : -$dout)}]
        }
        lassign $steps sa a sb b
        if {$a == 0 || ![eqv $a [expr {-$b}]]} { bad "$sa and $sb step by $a and $b V: not opposite" }
        if {![eqv $dvod [ev step1_max $pv]]} { bad "the steps move vod by [format %.6g $dvod] V, not step1_max [ev step1_max $pv]" }
        if {[llength $::problems] > $n0} break
    }
}

# psrr: the supply's ac of 1, to which the script refers the outputs' ripple
proc prop_ripple {nl arg} {
    set sup [dict get $::ctl supply]
    set v [acval [el $nl $sup] [lindex [dict get $nl envs] 0]]
    if {!([eqv [lindex $v 0] 1.0] && abs([lindex $v 1]) < 1e-12)} { bad "$sup carries ac $v, not 1" }
}

# The CMFB loop's probe as ilma::loopgain_ctl1 needs it: the series source between x and
# y (either way: the script reads its sense), the shunt current source into x, both at 0;
# and the CMFB output's DC hold (the clocked CMFB's state has no DC path): a resistor
# from y to a B source at the state ota::cmfb_hold pulls the node to, its corner with the
# hold capacitors (2 cc) below the lowest frequency the script reads.
proc prop_cmprobe {nl arg} {
    lassign [dict get $::ctl cmprobe] v i x y
    set pv [lindex [dict get $nl envs] 0]
    set ev_ [el $nl $v]; set ei [el $nl $i]
    held $v $i
    if {[dict get $ev_ kind] ne "V" || [lsort [dict get $ev_ nodes]] ne [lsort [list $x $y]]} { bad "$v is [dict get $ev_ kind] on [dict get $ev_ nodes], not a V source between $x and $y" }
    if {[dict get $ei kind] ne "I" || [dict get $ei nodes] ne [list 0 $x]} { bad "$i is [dict get $ei kind] on [dict get $ei nodes], not a current source into $x" }
    foreach e [list $ev_ $ei] { if {[dcof $e $pv] != 0} { bad "[dict get $e name] is not at 0 DC" } }
    set r [one [dict keys [touching $nl R $y]] "a resistor holds $y"]
    set h [dict get [touching $nl R $y] $r]
    set b [one [on $nl B [list $h 0]] "a B source drives $r's other end $h"]
    held $r $b
    if {![regexp {^V\s*=\s*(.+)$} [join [dict get $nl top $b args]] -> bx]} { error "$b: not V = expression" }
    # the bench's hold, from ota::cmfb_hold: I = g (v(cmfb) - state); zero at the B's value
    set hl [lsearch -inline -regexp [split [ota::cmfb_hold ".subckt ota a\n.ends" 0] \n] {^B}]
    if {![regexp {I=(.+)$} $hl -> hx]} { error "ota::cmfb_hold gave no I= line: $hl" }
    set hpv [dict merge $pv {hold_kick 0}]
    foreach volts {{vbn 0.58 outp 1.72 outn 1.61 vocm 1.65} {vbn 0.61 outp 1.3 outn 2.05 vocm 1.5}} {
        set s [bev $bx $volts $hpv]
        set i0 [bev $hx [dict merge $volts [list cmfb $s]] $hpv]
        set i1 [bev $hx [dict merge $volts [list cmfb [expr {$s + 0.01}]]] $hpv]
        if {abs($i0) > 1e-6 * abs($i1)} { bad "$b holds [format %.6g $s] V at $volts, where ota::cmfb_hold pulls the CMFB node elsewhere"; break }
    }
    set fc [expr {1.0 / (2 * acos(-1) * [valof [dict get $nl top $r] $pv] * 2 * [ev cc $pv])}]
    if {$fc >= $::f_low} { bad "$r with the hold capacitors (2 cc) has its corner at [format %.3g $fc] Hz, not under the $::f_low Hz the script starts at" }
}

# --- the checks ---------------------------------------------------------------------------
ilma::test "sch bench names: the elements, nets and tables these checks hold are those ota_bench.tcl reads" {
    set t [ilma::slurp [ilma::root ota ota_bench.tcl]]
    lassign [dict get $ctl in] inp inn
    lassign [dict get $ctl out] outp outn
    lassign [dict get $ctl probe] p n
    lassign [dict get $ctl cmprobe] cv ci cx cy
    foreach {what s} [list \
        "the differential input and output" "v($inp)-v($inn)" "" "v($outp)-v($outn)" \
        "the supply current" "-[string tolower [dict get $ctl supply]]#branch" \
        "dc's sweep" "dc [dict get $ctl vid] " "swing's target" "alter [dict get $ctl target] dc" \
        "noise's input" "noise v($outp,$outn) [dict get $ctl noise_in] " \
        "the loop probe" "loopgain_ctl {[lindex $p 0] [lindex $n 0]} {[lindex $p 1] [lindex $n 1]} {[lindex $p 2] [lindex $n 2]} {[lindex $p 3] [lindex $n 3]}" \
        "the CMFB loop probe" "loopgain_ctl1 $cv $ci $cx $cy"] {
        ilma::expect {[string first $s $t] >= 0} "ota_bench.tcl does not read $what as \"$s\""
    }
    # the tables the bench takes from ota_files.tcl
    ilma::expect {[ota::bench_loop slew] eq "cs1 ci1 cs2 step1_max t_settle"} "the slew bench's loop figures [ota::bench_loop slew]"
    ilma::expect {[ota::bench_sch mc] eq "ota_tb_swing"} "mc runs [ota::bench_sch mc]"
    ilma::expect {[dict get [ipath main] ota_core] eq "xxota.xxcore" && [dict get [ipath cmloop] ota_cmfb] eq "xxcmfb"} "ipath [ipath main] / [ipath cmloop]"
    # a bench every script runs, none left over; every bench in the table
    foreach b [lsort -unique [dict values $ota::bench_sch]] {
        ilma::expect {$b in $::benches && [dict exists $::needs $b]} "ota_bench.tcl runs $b, which this file does not check"
    }
    ilma::expect {[lsort [dict keys $::needs]] eq [lsort $::benches]} "needs [dict keys $::needs]"
}

ilma::test "sch bench values: the expression reader (suffixes, parameters, an undefined name, a B source's nodes)" {
    set pv {a 2 t_period 7.8125e-07 t_nov 1e-08}
    ilma::expect {[eqv [ev {{t_period/2+t_nov-1n}} $pv] [expr {7.8125e-07/2 + 1e-8 - 1e-9}]]} "pulse width [ev {{t_period/2+t_nov-1n}} $pv]"
    ilma::expect {[eqv [ev 1G $pv] 1e9] && [eqv [ev 100p $pv] 1e-10] && [eqv [ev 2meg $pv] 2e6] && [eqv [ev 1e12 $pv] 1e12]} "suffixes"
    ilma::expect {[eqv [ev {{-a/4*a}} $pv] -1.0]} "[ev {{-a/4*a}} $pv]"
    set rc [catch {ev {{a+b}} $pv} m]
    ilma::expect {$rc && [string match "*undefined parameter b*" $m]} "undefined: $m"
    ilma::expect {[eqv [bev {1e5*(v(t)-v(p,n))} {t 0.3 p 1.0 n 0.8} $pv] [expr {1e5 * 0.1}]]} "bev"
    set rc [catch {bev {v(q)} {t 0} $pv} m]
    ilma::expect {$rc && [string match "*v(q)*" $m]} "unknown net: $m"
    ilma::expect {[names_in {step1_max/2*ci1/cs1-1n}] eq {step1_max ci1 cs1}} "names [names_in {step1_max/2*ci1/cs1-1n}]"
    # a pulse: 0 before td, the ramps, the period
    set p {0 1 1 0.1 0.2 0.5 2}
    ilma::expect {[pulse_at $p 0.5] == 0 && [eqv [pulse_at $p 1.05] 0.5] && [pulse_at $p 1.3] == 1 && [eqv [pulse_at $p 1.7] 0.5] && [pulse_at $p 1.9] == 0 && [pulse_at $p 3.3] == 1} "pulse"
}

foreach b $benches {
    ilma::test "sch bench $b: holds what its control script reads ([join [dict keys [dict get $needs $b]] {, }])" {
        ilma::kit
        set nl [bench $b]
        set p [bench_problems $nl]
        ilma::expect {![llength $p]} [join $p "; "]
        # every bench says what it measures; 1 to 8 also the operating point's CMFB path
        set t [ilma::slurp [ilma::root ota $b.sch]]
        ilma::expect {[string first "T \{$b: " $t] >= 0} "no title line"
        if {$b ne "ota_tb_cmloop"} {
            ilma::expect {[string first "ota_bench.tcl adds a 1 Tohm DC path to the CMFB node" $t] >= 0} "no note on the CMFB node's DC path"
        }
        # drawn: at least a wire an element
        set o [sch_objects [ilma::root ota $b.sch]]
        ilma::expect {[llength [dict get $o wires]] >= [dict size [dict get $nl top]]} "[llength [dict get $o wires]] wires"
    }
}

# --- each check against its planted faults ---------------------------------------------------
# Per property: {bench what edits pattern}: a copy of the real netlist with the edits
# ({regexp replacement} pairs); the property's check must report a problem matching
# pattern, or, where pattern is "", none (the case just inside a limit).
# the limits' values, for the cases 1 % either side: the inductor that passes exactly
# 1e-6 at f_low against the drive capacitor, the resistor that bleeds exactly 1e-5 over
# the slew run, the hold resistor whose corner is f_low
proc limits {} {
    set pi [expr {acos(-1)}]
    set ac [bench ota_tb_ac]; set pv [lindex [dict get $ac envs] 0]
    set l [expr {1e6 / ((2 * $pi * $::f_low) ** 2 * [valof [el $ac Cin] $pv])}]
    set pv [lindex [dict get [bench ota_tb_slew] envs] 0]
    set r [expr {3 * [ev t_settle $pv] / (1e-5 * [ev ci1 $pv])}]
    set pv [lindex [dict get [bench ota_tb_cmloop] envs] 0]
    set h [expr {1.0 / (2 * $pi * $::f_low * 2 * [ev cc $pv])}]
    set out {}
    foreach {k v} [list LMIN $l RMIN $r RHOLD $h] {
        lappend out ${k}99 [format %.6g [expr {0.99 * $v}]] ${k}101 [format %.6g [expr {1.01 * $v}]]
    }
    return $out
}
proc plants {} {
    set shift {{(\nVphi2 phi2 0 pulse\(0 \{vdd\} \{t_period/2\+t_nov/2)(\})} {\1+D\2}
               {(\nVphi2b phi2b 0 pulse\(\{vdd\} 0 \{t_period/2\+t_nov/2)(\})} {\1+D\2}}
    return [list \
    ota {
        ota_tb_ac "the OTA's inputs swapped" {{\nXxota vdd vss inp inn } {\nXxota vdd vss inn inp }} *Xxota*
        ota_tb_dc "the CMFB cell's outputs swapped inside ota" {{\nXxcmfb vdd vss outp outn } {\nXxcmfb vdd vss outn outp }} *Xxcmfb*
        ota_tb_cmloop "the sinks on the CMFB's side of the probe" {{ vcn cmfbb ota_core} { vcn cmfba ota_core}} *Xxcore*
    } sizes {
        ota_tb_ac "M1's W with a digit put before it" {{(\nXM1 [^\n]* w=)([0-9.]+)u} {\11\2u}} "*M1: W*"
        ota_tb_cmfb "CS1 on a wrong net" {{\nXCS1 ap bp } {\nXCS1 ap bn }} "*CS1*"
    } params [list \
        ota_tb_slew "an undefined parameter" {{\{cs2\}} {{cs2x}}} "*{cs2x}*" \
        ota_tb_dc "a loop figure in a bench that does not take it" {{\nCLp outp 0 \{cl\}} {\nCLp outp 0 {cl*gain_swing/gain_swing}}} "*{gain_swing}*" \
        ota_tb_swing "the same figure where the bench takes it" {{\nCLp outp 0 \{cl\}} {\nCLp outp 0 {cl*gain_swing/gain_swing}}} ""] \
    supplies {
        ota_tb_ac "Iref out of the iref pin" {{\nIref vdd iref } {\nIref iref vdd }} "*reference current*"
        ota_tb_dc "Vdd typed as a number" {{\nVdd vdd 0 dc \{vdd\}} {\nVdd vdd 0 dc 3.3}} *Vdd*
        ota_tb_noise "vocm at vicm" {{\nVocm vocm 0 dc \{vocm\}} {\nVocm vocm 0 dc {vicm}}} *Vocm*
    } phase {
        ota_tb_cmloop "phase 1 held where the bench wants phase 2" {{\nVphi1 phi1 0 dc 0} {\nVphi1 phi1 0 dc {vdd}}
            {\nVphi1b phi1b 0 dc \{vdd\}} {\nVphi1b phi1b 0 dc 0} {\nVphi2 phi2 0 dc \{vdd\}} {\nVphi2 phi2 0 dc 0}
            {\nVphi2b phi2b 0 dc 0} {\nVphi2b phi2b 0 dc {vdd}}} "*phase 2*"
        ota_tb_ac "phi1b not the complement" {{\nVphi1b phi1b 0 dc 0} {\nVphi1b phi1b 0 dc {vdd}}} "*phi1b*"
        ota_tb_psrr "phi1's level typed" {{\nVphi1 phi1 0 dc \{vdd\}} {\nVphi1 phi1 0 dc 3.3}} "*phi1 *"
    } clocked [list \
        ota_tb_cmfb "phi2 rising while phi1 is high" {{\nVphi2 phi2 0 pulse\(0 \{vdd\} \{t_period/2\+t_nov/2\}} {\nVphi2 phi2 0 pulse(0 {vdd} {t_period/2-t_nov}}
            {\nVphi2b phi2b 0 pulse\(\{vdd\} 0 \{t_period/2\+t_nov/2\}} {\nVphi2b phi2b 0 pulse({vdd} 0 {t_period/2-t_nov}}} *overlap* \
        ota_tb_cmfb "phase 2 late by 2 ps" [string map {D 2p} $shift] *separated* \
        ota_tb_cmfb "phase 2 late by 0.5 ps" [string map {D 0.5p} $shift] "" \
        ota_tb_cmfb "phi1b in phase with phi1" {{\nVphi1b phi1b 0 pulse\(0 \{vdd\}} {\nVphi1b phi1b 0 pulse({vdd} 0}} *complement* \
        ota_tb_cmfb "both phases 5 ns late" [concat [string map {D 5n} $shift] \
            {{(\nVphi1 phi1 0 pulse\(\{vdd\} 0 \{t_period/2-t_nov/2)(\})} {\1+5n\2}
             {(\nVphi1b phi1b 0 pulse\(0 \{vdd\} \{t_period/2-t_nov/2)(\})} {\1+5n\2}}] "*where the control script samples*" \
        ota_tb_cmfb "phi1's period off" {{(\nVphi1 phi1 0 pulse[^\n]*)\{t_period\}\)} {\1{t_period*1.001})}} "*period*"] \
    load {
        ota_tb_ac "CLp of cl_max" {{\nCLp outp 0 \{cl\}} {\nCLp outp 0 {cl_max}}} "*outp*not {cl}*"
        ota_tb_loop "CLn on outp" {{\nCLn outn 0 } {\nCLn outp 0 }} "*outn*"
        ota_tb_slew "C2p of cs1" {{\nC2p outp 0 \{cs2\}} {\nC2p outp 0 {cs1}}} "*outp*"
    } feedback [list \
        ota_tb_ac "outn fed back to inn (positive feedback)" {{\nLfp outp fp } {\nLfp outn fp }} "*outp in series*inn*" \
        ota_tb_noise "the DC source's sign turned" {{\nVfp fp inn dc \{vocm-vicm\}} {\nVfp fp inn dc {vicm-vocm}}} "*vicm*" \
        ota_tb_psrr "Vpp from inp" {{\nVpp inn outp } {\nVpp inp outp }} "*inn*" \
        ota_tb_ac "Lfp 1 % under the limit" {{\nLfp outp fp 1G} {\nLfp outp fp LMIN99}} "*Hz the feedback passes*" \
        ota_tb_ac "Lfp 1 % over the limit" {{\nLfp outp fp 1G} {\nLfp outp fp LMIN101}} "" \
        ota_tb_slew "Rfp 1 % under the limit" {{\nRfp outp fp 1e12} {\nRfp outp fp RMIN99}} "*bleeds*" \
        ota_tb_slew "Rfp 1 % over the limit" {{\nRfp outp fp 1e12} {\nRfp outp fp RMIN101}} ""] \
    drive {
        ota_tb_ac "a common-mode drive" {{\nVacn acn 0 dc 0 ac -0.5} {\nVacn acn 0 dc 0 ac 0.5}} "*not a differential drive*"
        ota_tb_noise "both sides driven" {{\nVacn acn 0 dc 0} {\nVacn acn 0 dc 0 ac 1}} "*one side only*"
        ota_tb_noise "a drive of 2" {{\nVacp acp 0 dc 0 ac 1} {\nVacp acp 0 dc 0 ac 2}} "*unit drive*"
        ota_tb_ac "a coupling capacitor of 1 pF" {{\nCip inp acp 1 } {\nCip inp acp 1p }} "*Cip couples*"
    } ac {
        ota_tb_psrr "ac on Vocm" {{\nVocm vocm 0 dc \{vocm\}} {\nVocm vocm 0 dc {vocm} ac 1}} "*Vocm*"
        ota_tb_loop "ac on the probe's current source" {{\nIpp 0 inn dc 0} {\nIpp 0 inn dc 0 ac 1}} "*Ipp*"
    } ripple {
        ota_tb_psrr "a ripple of 0.5" {{\nVdd vdd 0 dc \{vdd\} ac 1} {\nVdd vdd 0 dc {vdd} ac 0.5}} "*not 1*"
    } vid {
        ota_tb_dc "Vid turned" {{\nVid inp inn } {\nVid inn inp }} "*Vid*"
    } incm {
        ota_tb_dc "the inputs at vocm" {{\nVcm inn 0 dc \{vicm\}} {\nVcm inn 0 dc {vocm}}} "*vicm*"
        ota_tb_swing "the inputs at vocm" {{\nVcm inn 0 dc \{vicm\}} {\nVcm inn 0 dc {vocm}}} "*vicm*"
    } probe {
        ota_tb_loop "Ipp into outp" {{\nIpp 0 inn } {\nIpp 0 outp }} "*Ipp*"
        ota_tb_loop "Vpp turned" {{\nVpp inn outp } {\nVpp outp inn }} "*Vpp*"
        ota_tb_loop "the sines in phase" {{\{-vsig\}} {{vsig}}} "*not opposite*"
    } servo {
        ota_tb_swing "the servo's sign turned" {{v\(tgt\)-v\(outp\)\+v\(outn\)} {v(tgt)+v(outp)-v(outn)}} "*away from its target*"
        ota_tb_swing "a servo gain of 0.99" {{V = 1e5\*} {V = 0.99e3*}} "*gain*under 1*"
        ota_tb_swing "a servo gain of 1.01" {{V = 1e5\*} {V = 1.01e3*}} ""
        ota_tb_swing "the servo reading the common mode" {{\+v\(outn\)\)} {+0.9*v(outn))}} "*common mode*"
    } integrator {
        ota_tb_slew "both steps of one sign" {{pulse\(0 \{step1_max/2\*ci1/cs1\}} {pulse(0 {-step1_max/2*ci1/cs1}}} "*not opposite*"
        ota_tb_slew "CIp of cs1" {{\nCIp outp inn \{ci1\}} {\nCIp outp inn {cs1}}} "*not ci1*"
        ota_tb_slew "half the step" {{step1_max/2\*ci1} {step1_max/4*ci1} {step1_max/2\*ci1} {step1_max/4*ci1}} "*not step1_max*"
    } cmprobe [list \
        ota_tb_cmloop "Icmp into the CMFB's side" {{\nIcmp 0 cmfbb } {\nIcmp 0 cmfba }} "*Icmp*" \
        ota_tb_cmloop "the hold's vocm sign turned" {{-v\(vocm\)} {+v(vocm)}} "*ota::cmfb_hold*" \
        ota_tb_cmloop "Rhold 1 % under the limit" {{\nRhold cmfba hold 1e12} {\nRhold cmfba hold RHOLD99}} "*corner*" \
        ota_tb_cmloop "Rhold 1 % over the limit" {{\nRhold cmfba hold 1e12} {\nRhold cmfba hold RHOLD101}} ""]]
}
proc bench_arg {b prop} {
    if {[dict exists $::always $prop]} { return [dict get $::always $prop] }
    dict get $::needs $b $prop
}
foreach {prop cases} [plants] {
    ilma::test "sch bench check $prop: catches [join [lmap {b what e p} $cases { if {$p eq ""} continue; set what }] {, }]; passes [join [concat [lmap {b what e p} $cases { if {$p ne ""} continue; set what }] [list "the real netlists"]] {, }]" {
        ilma::kit
        set lim [limits]
        foreach {b what edits pattern} $cases {
            set edits [string map $lim $edits]
            set p [problems $prop [bench $b] [bench_arg $b $prop]]
            ilma::expect {![llength $p]} "$b as committed: [join $p {; }]"
            set p [problems $prop [planted $b $edits] [bench_arg $b $prop]]
            if {$pattern eq ""} {
                ilma::expect {![llength $p]} "$b, $what (inside the limit): [join $p {; }]"
            } else {
                ilma::expect {[llength [lsearch -all -glob $p $pattern]]} "$b, $what: not caught as $pattern ([join $p {; }])"
            }
        }
    }
}
ilma::test "sch bench check: an element no check accounts for, and one named twice, are caught" {
    ilma::kit
    set p [bench_problems [planted ota_tb_ac {{\nVdd vdd 0 } "\nRstray inp 0 1e9\nVdd vdd 0 "}]]
    ilma::expect {[lsearch -glob $p "Rstray: an element no check accounts for"] >= 0} "a stray resistor: $p"
    set p [bench_problems [planted ota_tb_dc {{\nCLp outp 0 } "\nCLp outn 0 {cl}\nCLp outp 0 "}]]
    ilma::expect {[lsearch -glob $p "CLp: named twice"] >= 0} "CLp twice: $p"
}
