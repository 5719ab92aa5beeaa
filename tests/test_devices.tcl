# Device tables (devices/*.csv, devices/corners/*.csv) and their lookup (ilma::table).
# Every table is held against simulations that share nothing with the characterization
# bench (devices/check.tcl), at the corner and temperature it claims; each check is
# shown to fail on a table just past its tolerance and on the slips it exists for (gm
# doubled, Cgg without its overlaps, nmos and pmos swapped, two corners swapped, two
# temperatures swapped), and to pass just inside.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [ilma::root devices check.tcl]
source [ilma::root devices char.tcl]

set devs {sg13_hv_nmos sg13_hv_pmos}
set columns {W L Id Vgs Vds Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb region}
set lmin {sg13_hv_nmos 0.45e-6 sg13_hv_pmos 0.40e-6}
set npts 41
set pi [expr {acos(-1)}]
proc dens {k} { ilma::devcheck::dens $k }
proc num {r c} { expr {double([dict get $r $c])} }
proc file_of {dev c t} { ilma::table::path $dev $c $t }
proc tab {dev {c mos_tt} {t 27}} {
    global tabs
    if {![info exists tabs($dev,$c,$t)]} { set tabs($dev,$c,$t) [ilma::table::rows [file_of $dev $c $t]] }
    return $tabs($dev,$c,$t)
}
proc row {dev li k} { lindex [tab $dev] [expr {$li * $::npts + $k}] }
set work [ilma::root build run devtab_test_work]
file delete -force $work
file mkdir $work
# A table written beside the work folder from rows, with `edit` applied to the rows of
# the check points ({li k} pairs); returns the file.
proc variant {name rows {edit {}} {pts {}}} {
    set out {}
    set i 0
    foreach r $rows {
        set at [list [expr {$i / $::npts}] [expr {$i % $::npts}]]
        if {[llength $edit] && $at in $pts} { set r [{*}$edit $r] }
        lappend out $r
        incr i
    }
    ilma::csv_write [file join $::work $name.csv] $::columns $out
}
proc scaled {col f r} { dict set r $col [format %.9g [expr {[dict get $r $col] * $f}]] }
proc caught {res check {what ""}} {
    ilma::expect {[llength [dict get $res $check]]} "the $check check let a $what table through: [ilma::devcheck::problems $res]"
}
proc clean {res} {
    set p [ilma::devcheck::problems $res]
    ilma::expect {![llength $p]} "[llength $p] problem(s): [join [lrange $p 0 3] { | }]"
}

# --------------------------------------------------------------- every table, its form
ilma::test "devices: 30 tables, each with the brief's columns, columns line first" {
    set n 0
    foreach dev $devs {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] {
                set f [file_of $dev $c $t]
                ilma::expect {[file exists $f]} "missing $f (make tables)"
                set fh [open $f]; set first [gets $fh]; close $fh
                ilma::expect {$first eq [join $columns ,]} "$f first line '$first'"
                foreach r [tab $dev $c $t] {
                    ilma::expect {[dict keys $r] eq $columns} "$f row $r"
                }
                incr n
            }
        }
    }
    ilma::expect {$n == 30} "$n tables"
    set extra [glob -nocomplain -directory [ilma::root devices corners] *]
    ilma::expect {[llength $extra] == 28} "devices/corners holds [llength $extra] files, 28 expected"
}

ilma::test "devices: the tt 27 C tables keep their first-release names" {
    foreach dev $devs {
        ilma::expect {[file_of $dev mos_tt 27] eq [ilma::root devices $dev.csv]} "tt 27 C of $dev is [file_of $dev mos_tt 27]"
    }
}

ilma::test "devices: regions are known words; unreachable points are marked and empty" {
    foreach dev $devs {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] {
                foreach r [tab $dev $c $t] {
                    set reg [dict get $r region]
                    ilma::expect {$reg in {sat-wi sat-mi sat-si lin unreach}} "$dev $c $t region '$reg'"
                    foreach col {Vgs Vth gm gds Cgg Cgs Csg Cgd Cdg Cjd Cjs gmb} {
                        set v [dict get $r $col]
                        if {$reg eq "unreach"} {
                            ilma::expect {$v eq ""} "$dev $c $t unreach row has $col = $v"
                        } else {
                            ilma::expect {[string is double -strict $v] && $v > 0} "$dev $c $t $col = '$v'"
                        }
                    }
                    if {$reg ne "unreach"} {
                        ilma::expect {[num $r Vgs] <= 3.3} "$dev $c $t Vgs [num $r Vgs] above 3.3 V unmarked"
                    }
                }
            }
        }
    }
    # kit-facts: the pmos reaches 150 uA/um only at its minimum length
    ilma::expect {[dict get [row sg13_hv_pmos 0 40] region] ne "unreach"} "pmos 150 uA/um at 0.4 um"
    foreach li {1 2 3} {
        ilma::expect {[dict get [row sg13_hv_pmos $li 40] region] eq "unreach"} "pmos 150 uA/um li=$li"
    }
}

ilma::test "devices: physically sensible at tt 27 C (gm/ID, gm/gds with L, fT)" {
    foreach dev $devs {
        # weak inversion plateau near 1/(n UT), strong inversion a few /V
        set g0 [expr {[num [row $dev 0 0] gm] / [num [row $dev 0 0] Id]}]
        ilma::expect {$g0 > 22 && $g0 < 32} "$dev gm/ID at 15 nA/um, L min: $g0"
        set g30 [expr {[num [row $dev 0 30] gm] / [num [row $dev 0 30] Id]}]
        ilma::expect {$g30 > 2 && $g30 < 8} "$dev gm/ID at 15 uA/um, L min: $g30"
        # intrinsic gain grows with L at a fixed inversion level (gm/ID = 10 /V; at a
        # fixed density a longer device sits in stronger inversion)
        set prev 0
        foreach l [ilma::table::lengths $dev] {
            set a [dict get [ilma::table::lookup $dev $l 10] gm_gds]
            ilma::expect {$a > 1.3 * $prev} "$dev gm/gds at gm/ID 10, L=$l: $a after $prev"
            set prev $a
        }
        set r [row $dev 0 28]
        set ft [expr {[num $r gm] / (2 * $pi * [num $r Cgg]) / 1e9}]
        ilma::expect {$ft > 2 && $ft < 15} "$dev fT at 9.5 uA/um, L min: $ft GHz"
    }
}

# Without a simulator: at a fixed density in moderate inversion a slow corner needs more
# Vgs than typical, a fast one less; in weak inversion Vgs falls as the temperature
# rises (the threshold falls), and the weak-inversion gm/ID falls with it (1/(n kT/q)).
ilma::test "devices: corners and temperatures in their physical order" {
    foreach dev $devs {
        # mos_sf: nmos slow, pmos fast; mos_fs the other way round
        set ns [expr {$dev eq "sg13_hv_nmos" ? "mos_sf" : "mos_fs"}]
        set nf [expr {$dev eq "sg13_hv_nmos" ? "mos_fs" : "mos_sf"}]
        foreach li {0 1 2 3} {
            set k 15
            set v [dict create]
            foreach c {mos_ss mos_tt mos_ff} {
                dict set v $c [num [lindex [tab $dev $c 27] [expr {$li * $npts + $k}]] Vgs]
            }
            ilma::expect {[dict get $v mos_ss] > [dict get $v mos_tt] && [dict get $v mos_tt] > [dict get $v mos_ff]} \
                "$dev li=$li Vgs at 0.47 uA/um not ss > tt > ff: $v"
            # the skewed corners: this device is slow in one of them and fast in the other
            set vs [num [lindex [tab $dev $ns 27] [expr {$li * $npts + $k}]] Vgs]
            set vf [num [lindex [tab $dev $nf 27] [expr {$li * $npts + $k}]] Vgs]
            ilma::expect {$vs > [dict get $v mos_tt] && $vf < [dict get $v mos_tt]} "$dev li=$li skewed corners $ns $vs, $nf $vf"
            set g {}; set vg {}
            foreach t {-40 27 85} {
                set r [lindex [tab $dev mos_tt $t] [expr {$li * $npts}]]
                lappend g [expr {[num $r gm] / [num $r Id]}]; lappend vg [num $r Vgs]
            }
            ilma::expect {[lindex $vg 0] > [lindex $vg 1] && [lindex $vg 1] > [lindex $vg 2]} "$dev li=$li Vgs at 15 nA/um over -40/27/85 C: $vg"
            ilma::expect {[lindex $g 0] > [lindex $g 1] && [lindex $g 1] > [lindex $g 2]} "$dev li=$li gm/ID at 15 nA/um over -40/27/85 C: $g"
        }
    }
}

# --------------------------------------------------------------- independent checks
# each table's result is kept (checked) for the page's figures below
set checked [dict create]
foreach dev $devs {
    foreach c [ilma::table::corners] {
        foreach t [ilma::table::temps] {
            ilma::test "devices: $dev $c $t C against independent simulations (Id, gm, gds, gmb, reach, Cgg, fT)" {
                set res [ilma::devcheck::table [file_of $dev $c $t] $dev $c $t]
                dict set checked "$dev $c $t" $res
                clean $res
            }
        }
    }
}

# The page's "Checks" figures against what the checks above measured, computed here
# from each point's table row and simulation (not through devcheck::span): the number
# of points, the range of gm/(2 pi Cgg) over the .ac crossover, and the worst agreement
# of Id, gm, gds, gmb, Cgg and fT with Cdg. The AC points must be every reachable row
# of every length at each decade of the sweep. Returns the page's problems.
proc measured {checked} {
    set m [dict create fdn 0 acn 0 qlo Inf qhi -Inf Id 0 gm 0 gds 0 gmb 0 Cgg 0 fTd 0]
    set want 0
    dict for {key res} $checked {
        set rows [tab {*}$key]
        foreach li {0 1 2 3} {
            foreach k {0 10 20 30 40} {
                if {[dict get [lindex $rows [expr {$li * $::npts + $k}]] region] ne "unreach"} { incr want }
            }
        }
        foreach pt [dict get $res points] {
            lassign $pt check at r s
            if {$check eq "fd"} {
                dict incr m fdn
                foreach q {Id gm gds gmb} {
                    set e [expr {abs([num $r $q] / [dict get $s $q] - 1)}]
                    dict set m $q [expr {max([dict get $m $q], $e)}]
                }
                continue
            }
            dict incr m acn
            set q [expr {[num $r gm] / (2 * $::pi * [num $r Cgg]) / [dict get $s fT]}]
            dict set m qlo [expr {min([dict get $m qlo], $q)}]
            dict set m qhi [expr {max([dict get $m qhi], $q)}]
            dict set m Cgg [expr {max([dict get $m Cgg], abs([num $r Cgg] / [dict get $s Cgg] - 1))}]
            set ftd [expr {[num $r gm] / (2 * $::pi * sqrt([num $r Cgg]**2 - [num $r Cdg]**2))}]
            dict set m fTd [expr {max([dict get $m fTd], abs($ftd / [dict get $s fT] - 1))}]
        }
    }
    dict set m acwant $want
    return $m
}
proc page_problems {text m} {
    set t [regsub -all {\s+} $text { }]
    set out {}
    if {[dict get $m acn] != [dict get $m acwant]} { lappend out "the AC check measured [dict get $m acn] points, the reachable decade rows are [dict get $m acwant]" }
    if {![regexp {sits ([0-9.]+)\.\.([0-9.]+) % under the crossover over these ([0-9]+) points} $t -> lo hi n]} {
        return [list "no fT range on the page"]
    }
    set wlo [format %.1f [expr {(1 - [dict get $m qhi]) * 100}]]
    set whi [format %.1f [expr {(1 - [dict get $m qlo]) * 100}]]
    if {$lo ne $wlo || $hi ne $whi} { lappend out "the page says $lo..$hi % under the crossover, the checks measured $wlo..$whi %" }
    if {$n != [dict get $m acn]} { lappend out "the page says $n AC points, the checks measured [dict get $m acn]" }
    if {![regexp {six points per table, ([0-9]+) over} $t -> nf]} {
        lappend out "no count of finite-difference points on the page"
    } elseif {$nf != [dict get $m fdn]} {
        lappend out "the page says $nf finite-difference points, the checks measured [dict get $m fdn]"
    }
    # the worst agreements, given to two figures: within 5 % of what was measured
    set v {}
    set num {([0-9.e-]+) %}
    if {[regexp "The largest difference: Id $num, gm $num, gds $num, gmb $num;" $t -> a b c d]} {
        lappend v Id $a gm $b gds $c gmb $d
    }
    if {[regexp "Cgg agrees to $num at worst" $t -> a]} { lappend v Cgg $a }
    if {[regexp "agrees with the crossover to $num at worst" $t -> a]} { lappend v fTd $a }
    foreach q {Id gm gds gmb Cgg fTd} {
        set w [expr {[dict get $m $q] * 100}]
        if {![dict exists $v $q]} { lappend out "$q: no figure on the page"; continue }
        set p [dict get $v $q]
        if {!(abs($p - $w) <= 0.05 * $w)} { lappend out "$q: the page says $p %, the checks measured [format %.3g $w] %" }
    }
    return $out
}
ilma::test "devices: the page's check figures (points, the fT range under the crossover, worst agreements) are what the checks measured over every table" {
    ilma::expect {[dict size $checked] == 30} "[dict size $checked] tables checked"
    set p [page_problems [ilma::slurp [ilma::root devices README.md]] [measured $checked]]
    ilma::expect {![llength $p]} [join $p { | }]
}
# the gate above, each side: the range's low or high end 0.1 % off, the old 5..9 %, one
# AC point more or less, one finite-difference figure a factor 2 off; and a check that
# skipped one reachable row
ilma::test "devices: the page's check figures: a range, a count or an agreement one step off fails, the true page passes" {
    set t [ilma::slurp [ilma::root devices README.md]]
    set m [measured $checked]
    ilma::expect {![llength [page_problems $t $m]]} "the true page fails"
    ilma::expect {[regexp {sits ([0-9.]+)\.\.([0-9.]+) % under the crossover over these ([0-9]+) points} [regsub -all {\s+} $t { }] all lo hi n]} "no range"
    foreach {what lo2 hi2 n2} [list "low end +0.1" [format %.1f [expr {$lo + 0.1}]] $hi $n "low end -0.1" [format %.1f [expr {$lo - 0.1}]] $hi $n \
            "high end +0.1" $lo [format %.1f [expr {$hi + 0.1}]] $n "high end -0.1" $lo [format %.1f [expr {$hi - 0.1}]] $n \
            "the old 5..9 %" 5.0 9.0 $n "one point more" $lo $hi [expr {$n + 1}] "one point less" $lo $hi [expr {$n - 1}]] {
        set bad [regsub {sits\s+[0-9.]+\.\.[0-9.]+ % under the crossover\s+over these [0-9]+ points} $t "sits $lo2..$hi2 % under the crossover over these $n2 points"]
        ilma::expect {$bad ne $t} "$what: not planted"
        ilma::expect {[llength [page_problems $bad $m]] == 1} "$what: [page_problems $bad $m]"
    }
    foreach q {gm Cgg} re {{gm [0-9.e-]+ %, gds} {Cgg agrees to [0-9.e-]+ %}} {
        ilma::expect {[regexp $re $t was]} "$q: no figure"
        regexp {[0-9][0-9.e-]*} $was v
        set bad [string map [list $was [string map [list $v [format %.2g [expr {2 * $v}]]] $was]] $t]
        ilma::expect {[llength [page_problems $bad $m]] == 1} "$q x 2: [page_problems $bad $m]"
    }
    # a check that left one reachable row out: the last AC point of one table dropped
    set c2 $checked
    set key [lindex [dict keys $c2] 7]
    set res [dict get $c2 $key]
    dict set res points [lrange [dict get $res points] 0 end-1]
    dict set c2 $key $res
    set m2 [measured $c2]
    ilma::expect {[llength [page_problems $t $m2]] >= 1} "a check one row short passed"
}

# each gate of a check, both sides, just past and just inside its tolerance
ilma::test "devcheck gates: each tolerance just past fails and just inside passes, both sides" {
    set s [dict create Id 1e-6 gm 2e-5 gds 1e-7 gmb 5e-6]
    ilma::expect {[llength [ilma::devcheck::judge_fd [dict replace $s gm NaN] $s]]} "NaN passed"
    foreach q {Id gm gds gmb} {
        set tol [dict get $ilma::devcheck::tol $q]
        foreach f [list [expr {1 + 1.25 * $tol}] [expr {1 - 1.25 * $tol}]] {
            ilma::expect {[llength [ilma::devcheck::judge_fd [dict replace $s $q [expr {[dict get $s $q] * $f}]] $s]] == 1} "$q x $f passed"
        }
        foreach f [list [expr {1 + 0.5 * $tol}] [expr {1 - 0.5 * $tol}]] {
            ilma::expect {![llength [ilma::devcheck::judge_fd [dict replace $s $q [expr {[dict get $s $q] * $f}]] $s]]} "$q x $f failed"
        }
    }
    # AC: a row whose fT is 0.93 of the crossover and whose fT with Cdg meets it exactly
    set ac 1e9; set cgg 1e-14
    set gm [expr {0.93 * $ac * 2 * $pi * $cgg}]
    set cdg [expr {sqrt($cgg**2 - ($gm / (2 * $pi * $ac))**2)}]
    set r [dict create gm $gm Cgg $cgg Cdg $cdg]
    set s [dict create Cgg $cgg fT $ac]
    ilma::expect {![llength [ilma::devcheck::judge_ac $r $s]]} "the clean AC row: [ilma::devcheck::judge_ac $r $s]"
    set tol [dict get $ilma::devcheck::tol Cgg]
    foreach f [list [expr {1 + 1.25 * $tol}] [expr {1 - 1.25 * $tol}]] {
        set m [ilma::devcheck::judge_ac $r [dict replace $s Cgg [expr {$cgg * $f}]]]
        ilma::expect {[llength $m] == 1 && [string match Cgg:* [lindex $m 0]]} "Cgg x $f: $m"
    }
    foreach f [list [expr {1 + 0.5 * $tol}] [expr {1 - 0.5 * $tol}]] {
        ilma::expect {![llength [ilma::devcheck::judge_ac $r [dict replace $s Cgg [expr {$cgg * $f}]]]]} "Cgg x $f failed"
    }
    # the fT window, each edge; and fT with Cdg alone, each side
    lassign $ilma::devcheck::ftwin lo hi
    foreach {q pass} [list [expr {$hi + 0.001}] 0 [expr {$hi - 0.001}] 1 [expr {$lo - 0.001}] 0 [expr {$lo + 0.001}] 1] {
        set r2 [dict create gm [expr {$q * $ac * 2 * $pi * $cgg}] Cgg $cgg Cdg 0]
        set m [lsearch -all -inline [ilma::devcheck::judge_ac $r2 $s] fT:*]
        ilma::expect {[llength $m] == !$pass} "fT at $q x the crossover: $m"
    }
    set tol [dict get $ilma::devcheck::tol fTd]
    foreach {f pass} [list [expr {1 + 1.25 * $tol}] 0 [expr {1 - 1.25 * $tol}] 0 [expr {1 + 0.5 * $tol}] 1 [expr {1 - 0.5 * $tol}] 1] {
        set m [lsearch -all -inline [ilma::devcheck::judge_ac $r [dict replace $s fT [expr {$ac * $f}]]] {fT with Cdg*}]
        ilma::expect {[llength $m] == !$pass} "fT with Cdg against a crossover x $f: $m"
    }
}

# Planted faults, through the whole check (files, simulations, judges).
set fdp $ilma::devcheck::fdpts
ilma::test "devcheck fault: gm doubled is caught; gm just past the tolerance is caught, just inside passes" {
    set rows [tab sg13_hv_nmos]
    caught [ilma::devcheck::table [variant gm2 $rows {scaled gm 2} $fdp] sg13_hv_nmos mos_tt 27] fd "gm doubled"
    foreach {q f pass} {gm 1.0125 0 gm 0.9875 0 gm 1.005 1 gds 1.025 0 gds 1.01 1 gmb 0.975 0 gmb 0.99 1} {
        set res [ilma::devcheck::table [variant ${q}_$f $rows [list scaled $q $f] $fdp] sg13_hv_nmos mos_tt 27]
        if {$pass} { clean $res } else { caught $res fd "$q x $f" }
    }
}
# One point alone: the check runs over several points of each table; a table with one
# point's gm (or Cgg) off by 1.25 times the tolerance either way, every other point
# untouched, is caught at that point alone; 0.5 times the tolerance passes.
foreach pt $fdp {
    ilma::test "devcheck one point alone: gm at point $pt off by 1.25 x the tolerance is caught, 0.5 x passes" {
        set rows [tab sg13_hv_nmos]
        set tol [dict get $ilma::devcheck::tol gm]
        foreach {f pass} [list [expr {1 + 1.25 * $tol}] 0 [expr {1 - 1.25 * $tol}] 0 [expr {1 + 0.5 * $tol}] 1 [expr {1 - 0.5 * $tol}] 1] {
            set res [ilma::devcheck::table [variant gm1_[join $pt _]_$f $rows [list scaled gm $f] [list $pt]] sg13_hv_nmos mos_tt 27]
            if {$pass} { clean $res; continue }
            set p [dict get $res fd]
            ilma::expect {[llength $p] == 1} "gm x $f at $pt alone: [llength $p] problem(s): $p"
            set all [ilma::devcheck::problems $res]
            ilma::expect {[llength $all] == 1} "gm x $f at $pt: other checks flagged too: $all"
        }
    }
}
# the AC points of that table: the first, a middle and the last
set acp [ilma::devcheck::acpts [tab sg13_hv_pmos mos_ss 85]]
foreach pt [list [lindex $acp 0] [lindex $acp [expr {[llength $acp] / 2}]] [lindex $acp end]] {
    ilma::test "devcheck one point alone: Cgg at point $pt off by 1.25 x the tolerance is caught, 0.5 x passes" {
        set rows [tab sg13_hv_pmos mos_ss 85]
        set tol [dict get $ilma::devcheck::tol Cgg]
        foreach {f pass} [list [expr {1 + 1.25 * $tol}] 0 [expr {1 - 1.25 * $tol}] 0 [expr {1 + 0.5 * $tol}] 1 [expr {1 - 0.5 * $tol}] 1] {
            set res [ilma::devcheck::table [variant cgg1_[join $pt _]_$f $rows [list scaled Cgg $f] [list $pt]] sg13_hv_pmos mos_ss 85]
            if {$pass} { clean $res; continue }
            set p [lsearch -all -inline [dict get $res ac] *Cgg:*]
            ilma::expect {[llength $p] == 1} "Cgg x $f at $pt alone: $p (all: [ilma::devcheck::problems $res])"
        }
    }
}
# The sweep the brief asks for, read from the brief: densities log-spaced from 15 nA/um to
# 150 uA/um, ten a decade, at 1, 2, 4 and 10 times the kit minimum, one Vds per table.
ilma::test "devices: every table sweeps 15 nA/um to 150 uA/um, ten a decade, at the brief's lengths, one Vds" {
    set b [ilma::slurp [ilma::brief_file]]
    ilma::expect {[regexp {from ([0-9.]+) nA/um to ([0-9.]+) uA/um, (\w+) points a decade} $b -> lo hi per]} "no sweep line in the brief"
    ilma::expect {[regexp {L at ([0-9, and]+) times the kit minimum, at a fixed Vds} $b -> ls]} "no length line in the brief"
    set mult [regexp -all -inline {\d+} $ls]
    set per [dict get {ten 10} $per]
    set n [expr {int(round($per * log10($hi * 1e-6 / ($lo * 1e-9)))) + 1}]
    foreach dev $devs {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] {
                set rows [tab $dev $c $t]
                ilma::expect {[llength $rows] == $n * [llength $mult]} "$dev $c $t: [llength $rows] rows, not $n x [llength $mult]"
                set vds [lsort -unique [lmap r $rows {dict get $r Vds}]]
                ilma::expect {[llength $vds] == 1} "$dev $c $t: Vds $vds"
                foreach m $mult li {0 1 2 3} {
                    for {set k 0} {$k < $n} {incr k} {
                        set r [lindex $rows [expr {$li * $n + $k}]]
                        set want [expr {$lo * 1e-9 * pow(10.0, double($k) / $per) / 1e-6}]
                        ilma::near [expr {[num $r Id] / [num $r W]}] $want 1e-3 "$dev $c $t L x$m density $k"
                        ilma::near [num $r L] [expr {$m * [dict get $lmin $dev] }] 1e-6 "$dev $c $t length"
                    }
                }
            }
        }
    }
}

ilma::test "devcheck fault: Cgg just past its tolerance is caught, just inside passes" {
    set rows [tab sg13_hv_pmos mos_ss 85]
    foreach {f pass} {1.0125 0 0.9875 0 1.005 1 0.995 1} {
        set res [ilma::devcheck::table [variant cgg_$f $rows [list scaled Cgg $f] $acp] sg13_hv_pmos mos_ss 85]
        if {$pass} { clean $res } else { caught $res ac "Cgg x $f" }
    }
}
ilma::test "devcheck fault: a table whose Cgg misses the overlaps (fT about 2x high) is caught" {
    # planted in the generator itself: its capacitance formula without the overlaps
    set saved [info body ilma::char::caps]
    proc ilma::char::caps {opl} {
        array set op $opl
        dict create Cgg [fmt $op(cgg)] Cgs [fmt $op(cgs)] Csg [fmt $op(csg)] Cgd [fmt $op(cgd)] Cdg [fmt $op(cdg)]
    }
    set d [file join $::work nooverlap]
    catch {ilma::char::one sg13_hv_nmos mos_ff -40 $d} msg
    proc ilma::char::caps {opl} $saved
    set f [ilma::table::path sg13_hv_nmos mos_ff -40 $d]
    ilma::expect {[file exists $f]} "no faulted table: $msg"
    set res [ilma::devcheck::table $f sg13_hv_nmos mos_ff -40]
    caught $res ac "Cgg without overlaps"
    set p [dict get $res ac]
    ilma::expect {[llength [lsearch -all $p "*Cgg:*"]] && [llength [lsearch -all $p "*fT:*"]]} "Cgg and fT both flagged: $p"
    set r [lindex [ilma::table::rows $f] 28]
    set r0 [lindex [tab sg13_hv_nmos mos_ff -40] 28]
    set q [expr {[num $r0 Cgg] / [num $r Cgg]}]
    ilma::expect {$q > 1.5} "the planted fault moved fT by $q only"
}
ilma::test "devcheck fault: nmos and pmos files swapped are caught" {
    foreach {file claim} {sg13_hv_pmos sg13_hv_nmos sg13_hv_nmos sg13_hv_pmos} {
        set res [ilma::devcheck::table [file_of $file mos_tt 27] $claim mos_tt 27]
        caught $res fd "$file file as $claim"
        caught $res structure "$file file as $claim"
    }
}
ilma::test "devcheck fault: two corners swapped (ss where ff should be, and back) are caught" {
    foreach dev $devs {
        foreach {have claim} {mos_ss mos_ff mos_ff mos_ss mos_sf mos_fs} {
            caught [ilma::devcheck::table [file_of $dev $have 27] $dev $claim 27] fd "$dev $have table as $claim"
        }
    }
}
ilma::test "devcheck fault: two temperatures swapped are caught" {
    foreach dev $devs {
        foreach {have claim} {85 -40 -40 85 27 85} {
            caught [ilma::devcheck::table [file_of $dev mos_tt $have] $dev mos_tt $claim] fd "$dev $have C table as $claim C"
        }
    }
}

# --------------------------------------------------------------- the corner list
# The tables' corners are the kit's MOS sections, and the spec's corners are made of
# them: each (MOS section, temperature) a spec corner names has its tables.
proc corner_problems {specfile} {
    ilma::spec::load $specfile
    set out {}
    set tc [ilma::table::corners]
    if {[lsort $tc] ne [lsort [ilma::mos_corners]]} { lappend out "tables $tc, kit [ilma::mos_corners]" }
    set sm {}; set st {}
    foreach c [ilma::spec::corners full] {
        set cd [ilma::spec::corner $c]
        lappend sm [dict get $cd mos]; lappend st [expr {double([dict get $cd temp])}]
        if {[dict get $cd mos] ni $tc} { lappend out "spec corner $c: [dict get $cd mos] has no table" }
        if {[dict get $cd temp] ni [ilma::table::temps]} { lappend out "spec corner $c: [dict get $cd temp] C has no table" }
    }
    if {[lsort -unique $sm] ne [lsort $tc]} { lappend out "spec MOS sections [lsort -unique $sm], tables $tc" }
    set tt [lmap t [ilma::table::temps] {expr {double($t)}}]
    if {[lsort -real -unique $st] ne [lsort -real $tt]} { lappend out "spec temperatures [lsort -real -unique $st], tables $tt" }
    return $out
}
ilma::test "devices: corners and temperatures of the tables are the spec's and the kit's" {
    set p [corner_problems [ilma::root spec spec.tcl]]
    ilma::expect {![llength $p]} [join $p {; }]
    # every spec corner has both devices' tables
    foreach c [ilma::spec::corners full] {
        set cd [ilma::spec::corner $c]
        foreach dev $devs { ilma::expect {[file exists [file_of $dev [dict get $cd mos] [dict get $cd temp]]]} "$c $dev" }
    }
}
ilma::test "devices: a spec with a corner or temperature the tables lack is caught" {
    set spec [ilma::slurp [ilma::root spec spec.tcl]]
    foreach {name from to} {
        temp   {temp 85 } {temp 90 }
        mos    {mos mos_sf cap cap_typ temp 27} {mos mos_tt cap cap_typ temp 27}
        cold   {temp -40 } {temp -41 }
    } {
        set s [string map [list $from $to] $spec]
        ilma::expect {$s ne $spec} "$name: nothing replaced"
        set f [ilma::write [file join $::work spec_$name.tcl] $s]
        ilma::expect {[llength [corner_problems $f]]} "spec with $to passed"
    }
    ilma::spec::load
}

# --------------------------------------------------------------- regeneration
ilma::test "devices: committed tables are what char.tcl writes now (all 30)" {
    set out [file join $::work regen]
    exec tclsh [ilma::root devices char.tcl] -out $out
    foreach dev $devs {
        foreach c [ilma::table::corners] {
            foreach t [ilma::table::temps] {
                set a [file_of $dev $c $t]; set b [ilma::table::path $dev $c $t $out]
                if {[ilma::slurp $a] eq [ilma::slurp $b]} continue
                foreach x [ilma::csv_read $a] y [ilma::csv_read $b] {
                    foreach col $columns {
                        set u [dict get $x $col]; set v [dict get $y $col]
                        if {[string is double -strict $u] && [string is double -strict $v]} {
                            if {$u != $v} { ilma::near $u $v 1e-4 "$dev $c $t $col" }
                        } else {
                            ilma::expect {$u eq $v} "$dev $c $t $col: committed '$u', now '$v' (make tables)"
                        }
                    }
                }
            }
        }
    }
}

# --------------------------------------------------------------- the lookup
ilma::test "table: lengths, and a lookup at a table point returns that point" {
    foreach dev $devs {
        set ls [ilma::table::lengths $dev]
        ilma::expect {[llength $ls] == 4} "$dev lengths $ls"
        foreach l $ls m {1 2 4 10} { ilma::near $l [expr {$m * [dict get $lmin $dev]}] 1e-6 "$dev L" }
        foreach {c t} {mos_tt 27 mos_ss 85 mos_ff -40 mos_fs 27} {
            foreach p {{0 5} {0 20} {1 25} {3 12}} {
                set r [lindex [tab $dev $c $t] [expr {[lindex $p 0] * $npts + [lindex $p 1]}]]
                set g [expr {[num $r gm] / [num $r Id]}]
                set q [ilma::table::lookup $dev [num $r L] $g -corner $c -temp $t]
                ilma::near [dict get $q density] [expr {[num $r Id] / [num $r W]}] 1e-9 "$dev $c $t density"
                ilma::near [dict get $q Vgs] [num $r Vgs] 1e-9 "$dev $c $t Vgs"
                ilma::near [dict get $q Vth] [num $r Vth] 1e-9 "$dev $c $t Vth"
                ilma::near [dict get $q gm_gds] [expr {[num $r gm] / [num $r gds]}] 1e-9 "$dev $c $t gm/gds"
                ilma::near [dict get $q fT] [expr {[num $r gm] / (2 * $pi * [num $r Cgg])}] 1e-9 "$dev $c $t fT"
                ilma::near [dict get $q Cgg_W] [expr {[num $r Cgg] / [num $r W]}] 1e-9 "$dev $c $t Cgg/W"
                ilma::near [dict get $q Cjd_W] [expr {[num $r Cjd] / [num $r W]}] 1e-9 "$dev $c $t Cjd/W"
                ilma::near [dict get $q gmb_gm] [expr {[num $r gmb] / [num $r gm]}] 1e-9 "$dev $c $t gmb/gm"
                # and by density, the same point
                set q2 [ilma::table::at_density $dev [num $r L] [expr {[num $r Id] / [num $r W]}] -corner $c -temp $t]
                ilma::near [dict get $q2 gmid] $g 1e-9 "$dev $c $t gm/ID by density"
                ilma::near [dict get $q2 Vgs] [num $r Vgs] 1e-9 "$dev $c $t Vgs by density"
                ilma::expect {[dict get $q2 corner] eq $c && [dict get $q2 temp] == $t} "$dev lookup names $q2"
            }
        }
    }
}

ilma::test "table: interpolation lies between its neighbours, in gm/ID, L, density and T" {
    foreach dev $devs {
        set a [row $dev 1 20]; set b [row $dev 1 21]
        set ga [expr {[num $a gm] / [num $a Id]}]; set gb [expr {[num $b gm] / [num $b Id]}]
        set q [ilma::table::lookup $dev [num $a L] [expr {($ga + $gb) / 2}]]
        ilma::expect {[dict get $q Vgs] > [num $a Vgs] && [dict get $q Vgs] < [num $b Vgs]}  "$dev Vgs between points"
        set d [dict get $q density]
        ilma::expect {$d > [dens 20] && $d < [dens 21]} "$dev density $d between points"
        set q [ilma::table::at_density $dev [num $a L] [expr {sqrt([dens 20] * [dens 21])}]]
        ilma::expect {[dict get $q gmid] < $ga && [dict get $q gmid] > $gb} "$dev gm/ID by density between points"
        # a length between two table lengths: gm/gds and Vgs between the neighbours'
        lassign [ilma::table::lengths $dev] l0 l1 l2
        set q0 [ilma::table::lookup $dev $l1 12]; set q2 [ilma::table::lookup $dev $l2 12]
        set q [ilma::table::lookup $dev [expr {sqrt($l1 * $l2)}] 12]
        foreach k {gm_gds density fT Cgg_W} {
            set lo [expr {min([dict get $q0 $k], [dict get $q2 $k])}]
            set hi [expr {max([dict get $q0 $k], [dict get $q2 $k])}]
            ilma::expect {[dict get $q $k] > $lo && [dict get $q $k] < $hi} "$dev $k at an L between"
        }
        ilma::expect {[llength [dict get $q Lsrc]] == 2} "$dev interpolated L names its sources"
        # a temperature between two table temperatures: between the two tables' values,
        # and at the table temperature itself exactly the table
        foreach {ta tb tm} {27 85 56 -40 27 0} {
            set qa [ilma::table::lookup $dev $l1 12 -corner mos_ss -temp $ta]
            set qb [ilma::table::lookup $dev $l1 12 -corner mos_ss -temp $tb]
            set q [ilma::table::lookup $dev $l1 12 -corner mos_ss -temp $tm]
            foreach k {density Vgs fT gm_gds} {
                set lo [expr {min([dict get $qa $k], [dict get $qb $k])}]
                set hi [expr {max([dict get $qa $k], [dict get $qb $k])}]
                ilma::expect {[dict get $q $k] > $lo && [dict get $q $k] < $hi} "$dev $k at $tm C not between $ta and $tb C"
            }
        }
    }
}

ilma::test "table: refuses gm/ID out of range, unreachable or linear points, L, corner or T outside" {
    foreach dev $devs {
        set ls [ilma::table::lengths $dev]
        foreach l $ls {
            lassign [ilma::table::range $dev $l] lo hi
            foreach g [list [expr {$hi * 1.01}] [expr {$lo * 0.99}] 40 0.1] {
                ilma::expect {[catch {ilma::table::lookup $dev $l $g} m] && [string match *outside* $m]} \
                    "$dev L=$l gm/ID $g accepted ($lo..$hi)"
            }
            ilma::expect {![catch {ilma::table::lookup $dev $l $lo}] && ![catch {ilma::table::lookup $dev $l $hi}]} \
                "$dev L=$l range ends"
        }
        foreach l [list [expr {[lindex $ls 0] * 0.9}] [expr {[lindex $ls end] * 1.1}]] {
            ilma::expect {[catch {ilma::table::lookup $dev $l 10} m] && [string match *outside* $m]} "$dev L=$l"
        }
        ilma::expect {[catch {ilma::table::at_density $dev [lindex $ls end] 150} m] && [string match *outside* $m]} "density past reach: $m"
    }
    # the low end of the range is the last saturated point: past it lie lin and unreach
    set l [lindex [ilma::table::lengths sg13_hv_pmos] end]
    set lo [lindex [ilma::table::range sg13_hv_pmos $l] 0]
    foreach r [tab sg13_hv_pmos] {
        if {abs([num $r L] - $l) > 1e-12 || [dict get $r region] ne "lin"} continue
        ilma::expect {[num $r gm] / [num $r Id] < $lo} "lin point inside the lookup range"
        set g [expr {[num $r gm] / [num $r Id]}]
        ilma::expect {[catch {ilma::table::lookup sg13_hv_pmos $l $g}]} "lin point gm/ID $g served"
    }
    # a user's slip names the valid choices
    ilma::expect {[catch {ilma::table::lookup sg13_hv_nmos 9e-7 10 -corner ss} m] && [string match "*mos_tt, mos_ss, mos_ff, mos_sf, mos_fs*" $m]} "unknown corner: $m"
    ilma::expect {[catch {ilma::table::lookup sg13_hv_nmos 9e-7 10 -temp 100} m] && [string match "*-40..85*" $m]} "temperature 100: $m"
    ilma::expect {![catch {ilma::table::lookup sg13_hv_nmos 9e-7 10 -temp 85}]} "temperature 85 refused"
    ilma::expect {[catch {ilma::table::lookup sg13_hv_nmos 9e-7 10 -corer mos_ss} m] && [string match "*-corner, -temp*" $m]} "unknown option: $m"
    ilma::expect {[catch {ilma::table::lookup sg13_hv_nnos 9e-7 10} m] && [string match "*sg13_hv_nmos, sg13_hv_pmos*" $m]} "unknown device: $m"
}

ilma::test "table: a damaged row names the file, the line and the column" {
    set lines [split [ilma::slurp [file_of sg13_hv_nmos mos_tt 27]] \n]
    # line 18 of the file: a number spoiled in column gm
    set l [split [lindex $lines 17] ,]
    lset l 6 0.0x1
    set f [ilma::write [file join $::work damaged.csv] [join [lreplace $lines 17 17 [join $l ,]] \n]]
    ilma::expect {[catch {ilma::table::rows $f} m]} "damaged table read"
    ilma::expect {[string match "$f:18: column gm: *0.0x1* is not a number" $m]} "message: $m"
    ilma::expect {[llength [split $m \n]] == 1} "more than one line: $m"
    # a short row
    set f [ilma::write [file join $::work short.csv] [join [lreplace $lines 30 30 [join [lrange [split [lindex $lines 30] ,] 0 end-1] ,]] \n]]
    ilma::expect {[catch {ilma::table::rows $f} m] && [string match "$f:31: 16 fields where the header has 17*" $m]} "short row: $m"
    # a region word that does not exist
    set f [ilma::write [file join $::work region.csv] [string map {,sat-wi\n ,sat-xx\n} [ilma::slurp [file_of sg13_hv_nmos mos_tt 27]]]]
    ilma::expect {[catch {ilma::table::rows $f} m] && [string match "$f:2: column region: *sat-xx* is not one of sat-wi, sat-mi, sat-si, lin, unreach" $m]} "region: $m"
}

ilma::test "devices: an unknown kit is reported nokit and writes nothing" {
    set out [file join $::work nokit]
    foreach pdk {nokit {}} {
        set saved [array get ::env PDK]
        if {$pdk eq ""} { unset -nocomplain ::env(PDK) } else { set ::env(PDK) $pdk }
        set rc [catch {exec tclsh [ilma::root devices char.tcl] -out $out} msg opts]
        unset -nocomplain ::env(PDK)
        array set ::env $saved
        set code [lindex [dict get $opts -errorcode] end]
        ilma::expect {$rc && $code == 2 && [string match nokit* $msg]} "PDK='$pdk': rc $rc code $code: $msg"
        ilma::expect {[llength [split [string trim $msg] \n]] == 1} "PDK='$pdk': more than one line: $msg"
        ilma::expect {![file exists [ilma::table::path sg13_hv_nmos mos_tt 27 $out]]} "PDK='$pdk' wrote a table"
    }
}

# --------------------------------------------------------------- the release page
# sourced, so that its checks reuse the runs of the tests above (the same decks)
source [ilma::root devices readme.tcl]
ilma::test "devices: README.md is what readme.tcl writes now from the tables and their checks" {
    ilma::expect {[readme::page] eq [ilma::slurp [ilma::root devices README.md]]} "devices/README.md differs from a fresh readme.tcl (make devices-readme)"
}
# The page's key figures are interpolations between table points: a device biased at the
# Vgs a lookup gives must carry the density asked for, with the gm/ID it gives.
ilma::test "devices: looked-up Vgs and gm/ID at the key densities against an independent simulation" {
    foreach dev $devs {
        foreach {c t} {mos_tt 27 mos_ss 85 mos_ff -40} {
            set pts {}; set want {}
            foreach L [lrange [ilma::table::lengths $dev] 0 2] {
                foreach d {1 10} {
                    set p [ilma::table::at_density $dev $L $d -corner $c -temp $t]
                    lappend pts [dict create W 5e-6 L $L Vgs [dict get $p Vgs] Vds 1.1]
                    lappend want [list $L $d [dict get $p gmid]]
                }
            }
            foreach s [ilma::devcheck::fd_run $dev $c $t $pts] w $want {
                lassign $w L d gmid
                set at "$dev $c $t C L=$L $d uA/um"
                ilma::near [expr {[dict get $s Id] / 5e-6}] $d 0.01 "$at: density at the looked-up Vgs"
                ilma::near [expr {[dict get $s gm] / [dict get $s Id]}] $gmid 0.01 "$at: gm/ID"
            }
        }
    }
}

# The page's gm/gds against Vds (its three columns, as printed) against the independent
# finite-difference bench of devices/check.tcl, at each point's W, L and Vds and the Vgs
# that gives the point's density there (the bench's row at 0.8 and 1.65 V, the table's at
# 1.1 V; the density itself held too). vdsfigs reads the page's table: {dev lum} ->
# {Vds figure ...}; vdsgap judges figures against simulated ones at vdstol apart.
set vdstol 0.01
proc vdsfigs {text} {
    set vs [list [lindex $readme::vdsvals 0] $ilma::char::vds [lindex $readme::vdsvals 1]]
    set out [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\| (nmos|pmos) ([0-9.]+) um, [0-9.]+ uA/um \(gm/ID [0-9.]+\) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $l -> d lum a b c]} {
            dict set out [list sg13_hv_$d $lum] [list [lindex $vs 0] $a [lindex $vs 1] $b [lindex $vs 2] $c]
        }
    }
    return $out
}
proc vdsgap {figs sims} {
    set out {}
    dict for {p want} $sims {
        if {![dict exists $figs $p]} { lappend out "$p: no row on the page"; continue }
        dict for {v g} $want {
            set f [dict get $figs $p $v]
            if {!(abs($f - $g) <= $::vdstol * $g)} { lappend out [format "%s at %s V: page %s, simulation %.4g" $p $v $f $g] }
        }
    }
    return $out
}
ilma::test "devices: the page's gm/gds against Vds agrees with an independent simulation; a figure just past 1 % on either side, a factor of 2, two columns swapped or a row missing fail" {
    set d [ilma::char::density $readme::vdsk]
    set pts {}
    foreach r [readme::vdsrows] {
        lappend pts [list [dict get $r dev] [dict get $r lum] [dict get $r Vds] [dict get $r Vgs] [dict get $r L]]
    }
    foreach p $readme::vdspoints {
        lassign $p dev lum
        set L [lindex [ilma::table::lengths $dev] [readme::length_index $dev $lum]]
        lappend pts [list $dev $lum $ilma::char::vds [dict get [ilma::table::at_density $dev $L $d] Vgs] $L]
    }
    set sims [dict create]
    foreach dev $devs {
        set mine [lsearch -all -inline -index 0 $pts $dev]
        set s [ilma::devcheck::fd_run $dev mos_tt 27 [lmap q $mine {
            lassign $q - - v vgs L
            dict create W 5e-6 L $L Vgs $vgs Vds $v
        }]]
        foreach q $mine r $s {
            lassign $q - lum v
            ilma::near [expr {[dict get $r Id] / 5e-6}] $d 0.002 "$dev $lum um at $v V: density at the point's Vgs"
            dict set sims [list $dev $lum] $v [expr {[dict get $r gm] / [dict get $r gds]}]
        }
    }
    set figs [vdsfigs [ilma::slurp [ilma::root devices README.md]]]
    ilma::expect {[dict size $figs] == [llength $readme::vdspoints]} "the page's table has [dict size $figs] rows"
    set gap [vdsgap $figs $sims]
    ilma::expect {$gap eq ""} "devices/README.md: $gap"
    # planted: the first, a middle and the last figure alone, just past and just inside
    # on each side, twice and half
    set keys [dict keys $sims]
    set first [list [lindex $keys 0] [lindex $readme::vdsvals 0]]
    set mid [list [lindex $keys 2] $ilma::char::vds]
    set last [list [lindex $keys end] [lindex $readme::vdsvals 1]]
    foreach at [list $first $mid $last] {
        foreach {k verdict} {1.011 fail 0.989 fail 1.009 pass 0.991 pass 2 fail 0.5 fail} {
            set f $figs
            dict set f {*}$at [expr {[dict get $sims {*}$at] * $k}]
            set g [vdsgap $f $sims]
            ilma::expect {($verdict eq "fail") == ([llength $g] == 1)} "$at x $k: $g"
        }
    }
    # the two other-Vds columns of one row swapped; one row gone
    foreach p [list [lindex $keys 0] [lindex $keys end]] {
        set f $figs
        set a [dict get $f $p [lindex $readme::vdsvals 0]]
        dict set f $p [lindex $readme::vdsvals 0] [dict get $f $p [lindex $readme::vdsvals 1]]
        dict set f $p [lindex $readme::vdsvals 1] $a
        ilma::expect {[llength [vdsgap $f $sims]] == 2} "$p columns swapped: [vdsgap $f $sims]"
        ilma::expect {[llength [vdsgap [dict remove $figs $p] $sims]] == 1} "$p's row gone"
    }
}
