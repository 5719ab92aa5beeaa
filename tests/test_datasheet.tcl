# The OTA datasheet (ota/ota_datasheet.tcl with its pictures, ota/ota_plots.tcl), written
# into build/run folders from the results under build/ota/res: its figures are the result
# files', every picture it links is there and small, a missing result reads "not run",
# and the rule that guards the committed copy (ds::missing) names what a full-form run
# lacks. Reads the products of `make flow`; a missing product is a failure, never a skip.
# Never writes a committed file: every datasheet here goes to build/run/ds_test_*.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. ota ota_files.tcl]
source [file join $here .. ota ota_datasheet.tcl]
ilma::spec::load

set res [ilma::root build ota res]
# kept after the run, for a look at what a failing case saw
set work [ilma::root build run ds_test]
file delete -force $work
file mkdir $work

proc result {name {dir {}}} {
    if {$dir eq ""} { set dir $::res }
    set f [file join $dir $name.txt]
    if {![file exists $f]} { error "missing $f (make ota-sim / ota-pexsim)" }
    return [ilma::results $f]
}

# Writes the datasheet into out with ILMA_RES (when given); returns its text. tree: the
# sources whose ota_datasheet.tcl writes it (a planted copy's), this repository's by default.
proc write_sheet {out {resdir {}} {tree {}}} {
    if {$tree eq ""} { set tree [ilma::root] }
    set saved [expr {[info exists ::env(ILMA_RES)] ? $::env(ILMA_RES) : "-"}]
    if {$resdir ne ""} { set ::env(ILMA_RES) $resdir } else { unset -nocomplain ::env(ILMA_RES) }
    set rc [catch {exec tclsh [file join $tree ota ota_datasheet.tcl] $out 2>@1} msg]
    if {$saved eq "-"} { unset -nocomplain ::env(ILMA_RES) } else { set ::env(ILMA_RES) $saved }
    if {$rc} { error "ota_datasheet.tcl $out: $msg" }
    return [ilma::slurp $out]
}

# The datasheet from the present results, written once for the cases that read it.
proc sheet {} {
    if {![info exists ::sheet]} {
        set ::sheet [write_sheet [file join $::work now ota_datasheet.md]]
    }
    return $::sheet
}

# The rows of the first markdown table after the line that starts with `after`: a list
# of rows, each a list of its cells (trimmed), the header first, the |---| line dropped.
proc table {md after} {
    set lines [split $md \n]
    set i [lsearch -glob $lines "$after*"]
    if {$i < 0} { error "no line \"$after\" in the datasheet" }
    set rows {}
    for {incr i} {$i < [llength $lines]} {incr i} {
        set l [string trim [lindex $lines $i]]
        if {![string match |* $l]} { if {[llength $rows]} break; continue }
        if {[regexp {^\|(-+\|)+$} $l]} continue
        lappend rows [lmap c [split [string range $l 1 end-1] |] {string trim $c}]
    }
    if {![llength $rows]} { error "no table after \"$after\"" }
    return $rows
}
# The cell of row `label` under column `col` of a table.
proc cell {rows label col} {
    set c [lsearch -exact [lindex $rows 0] $col]
    if {$c < 0} { error "no column $col in [lindex $rows 0]" }
    foreach r [lrange $rows 1 end] {
        if {[lindex $r 0] eq $label} { return [lindex $r $c] }
    }
    error "no row \"$label\""
}
# The corners that ran: those with the ac bench's schematic figures, in the spec's order.
proc ran {dir} {
    lmap c [ilma::spec::corners full] { if {![file exists [file join $dir ota_ac_${c}_sch.txt]]} continue; set c }
}

ilma::test "datasheet: the figures it shows are the result files' (schematic, extraction, CMFB, Monte Carlo, layout)" {
    set md [sheet]
    set corners [ran $::res]
    ilma::expect {[llength $corners]} "no corner has run"
    set sch [table $md "Schematic (xschem netlist):"]
    set pex [table $md "Extracted layout (Magic, R and C):"]
    ilma::expect {[lrange [lindex $sch 0] 2 end] eq $corners} "schematic columns [lindex $sch 0], corners that ran $corners"
    ilma::expect {[lrange [lindex $pex 0] 2 end] eq $corners} "extraction columns [lindex $pex 0]"
    # {table label bench key scale format view}: the test's own reading of the files
    set spots {
        sch "unity-gain frequency into cl (MHz)" ac ugf 1e-6 %.2f sch
        sch "phase margin (deg)" ac pm 1 %.1f sch
        sch "least incremental gain over the swing (dB)" swing a_min_db 1 %.2f sch
        sch "total in 20 Hz..10 kHz (uVrms)" noise vn_band 1e6 %.2f sch
        sch "1/f corner (kHz)" noise f_corner 1e-3 %.1f sch
        sch "CM loop phase margin (deg)" cmloop pm_cm 1 %.1f sch
        pex "phase margin (deg)" ac pm 1 %.1f pex
        pex "slew rate, first integrator's largest step (V/us)" slew sr 1e-6 %.2f pex
        pex "CM error after settling, largest of the last 4 phase ends (mV)" cmfb cm_err_last_max 1e3 %.1f pex
        pex "white floor (nV/rtHz)" noise vn_white 1e9 %.1f pex
    }
    foreach {t label bench key scale f view} $spots {
        foreach c $corners {
            set want [format $f [expr {[dict get [result ota_${bench}_${c}_$view] $key] * $scale}]]
            set got [cell [set $t] $label $c]
            ilma::expect {$got eq $want} "$view $label at $c: datasheet $got, ota_${bench}_${c}_$view.txt $want"
        }
    }
    # every cell of both tables is a figure: each bench has run at each corner that ran
    foreach t {sch pex} {
        foreach r [lrange [set $t] 1 end] {
            if {[string match {\**\*} [lindex $r 0]]} continue
            foreach v [lrange $r 2 end] c $corners {
                ilma::expect {[string is double -strict $v]} "$t \"[lindex $r 0]\" at $c: \"$v\""
            }
        }
    }
    # Monte Carlo and supply rejection
    set mc [result ota_mc_tt_sch]
    set m [table $md "## Monte Carlo"]
    ilma::expect {[cell $m [dict get $mc mc_runs] "Vos sigma (mV)"] eq [format %.2f [expr {[dict get $mc vos_sigma] * 1e3}]]} "Vos sigma: [lindex $m 1]"
    ilma::expect {[cell $m [dict get $mc mc_runs] "worst (dB, spec row)"] eq [format %.2f [dict get $mc amin_min]]} "worst gain: [lindex $m 1]"
    set ps [result ota_psrr_tt_sch]
    set p [table $md "Supply rejection at 1 kHz"]
    ilma::expect {[cell $p [dict get $ps psrr_runs] "differential PSRR, worst (dB, spec row psrr_1k)"] eq [format %.1f [dict get $ps psrr_dm_min]]} "PSRR: [lindex $p 1]"
    # the layout: each cell's size and the top's DRC count
    set lt [ilma::slurp [ilma::root build ota layout.txt]]
    set l [table $md "## Layout"]
    foreach cell {ota_core ota_bias ota_cmfb} {
        ilma::expect {[regexp -line "^cell $cell area_um (\\S+ x \\S+ = \\S+ um2)" $lt -> size]} "layout.txt: no size of $cell"
        ilma::expect {[cell $l $cell "size (um)"] eq $size} "$cell: [cell $l $cell {size (um)}], layout.txt $size"
    }
    set drc [ilma::results [ilma::root build ota drc.txt]]
    ilma::expect {[cell $l ota "DRC violations (KLayout: main, extra and antenna rules; density off)"] eq [dict get $drc drc_count]} "top DRC"
    # the OTA's planted faults, each its row, in the list's order, and no other block's
    set f [table $md "## Planted faults"]
    ilma::expect {[lmap r [lrange $f 1 end] {lindex $r 0}] eq [dict keys [ota::faults]]} "fault rows [lmap r [lrange $f 1 end] {lindex $r 0}], the OTA's faults [dict keys [ota::faults]]"
    foreach {n side} [ota::faults] {
        ilma::expect {[cell $f $n side] eq $side} "$n: side [cell $f $n side], the list says $side"
        set want [expr {[file exists [ilma::root build faults $n.txt]] ? "yes" : "not run"}]
        ilma::expect {[cell $f $n caught] eq $want} "$n: caught [cell $f $n caught]"
    }
}

# --- the extremes the sheet picks, at their calls ----------------------------------------
# The sheet's own selections (the least phase margin, the CMFB's largest offset and its
# range on each view, each check's largest difference, the noise shares in order) are
# calls in ota_datasheet.tcl's main part. Each is held here where the sheet makes it: a
# copy of the results with those figures planted unequal, written once with the extreme
# at one end of the corners and views and once at the other (the offsets also with their
# signs turned), the sheet read back and held against this test's own sorting of the
# planted files. A least swapped for a greatest, a largest magnitude for a plain maximum,
# or a place read off the wrong item fails one of the two.
proc plant_key {dir name key value} {
    set f [file join $dir $name.txt]
    set t [ilma::slurp $f]
    if {![regsub -line "^$key\\s.*\$" $t "$key $value" t]} { append t "$key $value\n" }
    ilma::write $f $t
}
proc get_key {dir name key} { dict get [ilma::results [file join $dir $name.txt]] $key }
proc param {name} {
    foreach r [ota::params] { if {[dict get $r name] eq $name} { return [dict get $r value] } }
    error "ota/ota_params.csv: no $name"
}
# the core's devices by role, as the sheet groups its noise shares: role {m1 m2} ...
proc noise_roles {} {
    set byrole [dict create]
    foreach r [ota::cell_rows ota_core] { dict lappend byrole [dict get $r role] [string tolower [dict get $r dev]] }
    return $byrole
}
# made-up unequal figures, one per place; the second order reverses them
proc pick {order l n} {
    set l [lrange $l 0 [expr {$n - 1}]]
    if {[llength $l] < $n} { error "pick: $n figures asked of a list of [llength $l]" }
    expr {$order eq "first" ? $l : [lreverse $l]}
}
proc extremes_sheet {order {tree {}}} {
    set corners [ran $::res]
    set name extremes_$order[expr {$tree eq "" ? "" : "_[file tail $tree]"}]
    set dir [file join $::work $name res]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $::res ota_*.txt ota_*.csv] { file copy $f $dir }
    set places {}
    foreach v {sch pex} { foreach c $corners { lappend places [list $c $v] } }
    set n [llength $places]
    set pms [pick $order {62.3 71.4 80.6 66.8 75.2 90.7 68.9 77.1 84.4 63.6 73.3 88.2 65.5 79.9} $n]
    set offs [pick $order {0.0031 -0.0072 0.0055 -0.0024 0.0093 -0.0118 0.0017 -0.0049 0.0066 -0.0081 0.0038 -0.0105 0.0027 -0.0059} $n]
    # the offsets' signs turned too: the largest magnitude negative once, positive once
    if {$order ne "first"} { set offs [lmap o $offs {expr {-$o}}] }
    set ds [pick $order {0.011 0.047 0.023 0.089 0.035 0.062 0.017 0.053 0.029 0.071 0.041 0.083 0.014 0.059} $n]
    set vocm [param vocm]
    foreach pl $places pm $pms o $offs {
        lassign $pl c v
        plant_key $dir ota_ac_${c}_$v pm $pm
        plant_key $dir ota_cmfb_${c}_$v cm_hold_state [expr {$vocm + $o}]
    }
    # each check's second figure off its first by the place's difference (abs, or rel);
    # last check first, so that a figure two checks share is set before it is read
    foreach chk [lreverse $::ota_checks] {
        lassign $chk fig fb cfig cb tol mode
        foreach pl $places d $ds {
            lassign $pl c v
            if {$fig eq "vocm_meas"} {
                # the CMFB's state is the offsets' plant: the hold moves instead
                set b [get_key $dir ota_${cb}_${c}_$v $cfig]
                plant_key $dir ota_${fb}_${c}_$v $fig [expr {$b + $d}]
                continue
            }
            set a [get_key $dir ota_${fb}_${c}_$v $fig]
            plant_key $dir ota_${cb}_${c}_$v $cfig [expr {$mode eq "rel" ? $a * (1.0 + $d) : $a + $d}]
        }
    }
    # the noise shares at the first corner, schematic: each role its own share of the band
    set c0 [lindex $corners 0]
    set vb [get_key $dir ota_noise_${c0}_sch vn_band]
    set byrole [noise_roles]
    set shares [pick $order {0.02 0.05 0.09 0.14 0.20 0.27 0.35 0.44 0.54 0.65} [dict size $byrole]]
    foreach role [dict keys $byrole] s $shares {
        set devs [dict get $byrole $role]
        foreach d $devs { plant_key $dir ota_noise_${c0}_sch vn_dev_$d [expr {$vb * sqrt($s / [llength $devs])}] }
    }
    set md [write_sheet [file join $::work $name ota_datasheet.md] $dir $tree]
    list $md $dir $places $c0
}
# What the sheet md, written from the planted results in dir, reports against this
# test's own sorting of those files: the problems, one a line ("" when none).
proc extremes_problems {md dir places c0} {
    set out {}
    # the least phase margin
    set pms [lsort -real -index 0 [lmap pl $places {list [get_key $dir ota_ac_[lindex $pl 0]_[lindex $pl 1] pm] [join $pl /]}]]
    lassign [lindex $pms 0] pmin pat
    if {![regexp {The least phase margin,\s+(\S+) deg at (\S+) into} $md -> got gat]} {
        lappend out "no least phase margin sentence"
    } elseif {$got ne [format %.1f $pmin] || $gat ne $pat} {
        lappend out "least phase margin: the sheet says $got deg at $gat, the files' least is $pmin at $pat (greatest [lindex $pms end])"
    }
    # the CMFB's offsets: the largest magnitude with its sign and place, each view's range
    set vocm [param vocm]
    set offs [lmap pl $places {list [expr {[get_key $dir ota_cmfb_[lindex $pl 0]_[lindex $pl 1] cm_hold_state] - $vocm}] [join $pl /]}]
    lassign [lindex [lsort -decreasing -command [list apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}] -index 0 $offs] 0] omax oat
    if {![regexp {off vocm by (.*?), the largest\s+(\S+) mV\s+at (\S+):} $md -> rng got gat]} {
        lappend out "no CMFB offset sentence"
    } else {
        if {$got ne [format %+.1f [expr {$omax * 1e3}]] || $gat ne $oat} {
            lappend out "CMFB's largest offset: the sheet says $got mV at $gat, the files' $omax V at $oat"
        }
        foreach v {sch pex} {
            set l [lsort -real [lmap o $offs {expr {[string match */$v [lindex $o 1]] ? [lindex $o 0] : [continue]}}]]
            set want "[format %+.1f [expr {[lindex $l 0] * 1e3}]]..[format %+.1f [expr {[lindex $l end] * 1e3}]] mV ($v)"
            if {[string first $want $rng] < 0} { lappend out "CMFB's range on $v: the sheet says '$rng', the files' $want" }
        }
    }
    # each check's largest difference and where
    set t [table $md "### Independent checks"]
    set col [lsearch -exact [lindex $t 0] "largest difference (corner/view)"]
    foreach chk $::ota_checks {
        lassign $chk fig fb cfig cb tol mode
        set diffs {}
        foreach pl $places {
            lassign $pl c v
            set a [get_key $dir ota_${fb}_${c}_$v $fig]
            set b [get_key $dir ota_${cb}_${c}_$v $cfig]
            lappend diffs [list [expr {$mode eq "rel" ? abs($a - $b) / max(abs($a), abs($b)) : abs($a - $b)}] $c/$v]
        }
        set diffs [lsort -real -decreasing -index 0 $diffs]
        lassign [lindex $diffs 0] w at
        if {!([lindex $diffs end 0] < $w / 1.2)} { lappend out "$fig: the planted differences are not apart: $diffs" }
        set want "[expr {$mode eq "rel" ? [format "%.2f %%" [expr {$w * 100}]] : [format %.3g $w]}] ($at)"
        set got "no row"
        foreach r [lrange $t 1 end] {
            if {[lindex $r 0] eq "$fig ($fb)" && [lindex $r 1] eq "$cfig ($cb)"} { set got [lindex $r $col] }
        }
        if {$got ne $want} { lappend out "$fig ($fb) against $cfig ($cb): the sheet says '$got', the files' largest $want" }
    }
    # the noise shares, the largest first, by the files' own powers
    set byrole [noise_roles]
    set pw {}
    dict for {role devs} $byrole {
        set p 0.0
        foreach d $devs { set p [expr {$p + [get_key $dir ota_noise_${c0}_sch vn_dev_$d] ** 2}] }
        lappend pw [list $p $role]
    }
    set roles [lmap x [lsort -real -decreasing -index 0 $pw] {lindex $x 1}]
    set nt [table $md "Share of the band's noise power by device"]
    set got [lmap r [lrange $nt 1 end] {lindex $r 1}]
    if {$got ne $roles} { lappend out "noise shares: the sheet's order $got, the files' $roles" }
    return $out
}
foreach order {first second} {
    ilma::test "datasheet extremes at their calls ($order order): least phase margin, CMFB's largest offset and ranges, each check's largest difference, noise shares in order" {
        set p [extremes_problems {*}[extremes_sheet $order]]
        ilma::expect {![llength $p]} [join $p "; "]
    }
}
# The case c-least-pm (../shared/cases/c-least-pm): the sources with the least phase
# margin taken by ds::largest_abs (tests/cases/least_pm.patch, a deliberate test bug, on
# a copy): the same sheets, each order, report the greatest, and the check above names it.
ilma::test "c-least-pm: a sheet that reports the greatest phase margin as the least fails the check, in both orders" {
    set tree [ilma::plant::patched [ilma::root tests cases least_pm.patch] ds_least_pm]
    foreach order {first second} {
        set p [extremes_problems {*}[extremes_sheet $order $tree]]
        ilma::expect {[llength $p] == 1 && [string match "least phase margin: the sheet says * the files' least is *" [lindex $p 0]]} "$order order: [join $p {; }]"
    }
}

# The faults' table is the OTA's list, whatever else build/faults holds: a folder with
# the OTA's files and the modulator's Ci1 fault (cint_sch.txt) gives the OTA's rows
# alone; one OTA fault's file removed reads "not run" in its own row, the rest as before.
ilma::test "datasheet faults: the OTA's own list, not a glob of build/faults (the modulator's Ci1 fault has no row)" {
    set d [file join $::work faults]
    file delete -force $d; file mkdir $d
    foreach {n side} [ota::faults] {
        ilma::write [file join $d $n.txt] "fault $n\nplanted {planted $n}\ngate gate_$n\ncaught yes\nvalue_tt 1.5\n"
    }
    ilma::write [file join $d cint_sch.txt] "fault cint\nplanted Ci1 at half its units\ngate sndr_peak\ncaught yes\n"
    ilma::write [file join $d other.txt] "fault other\ncaught no\n"
    set rows [lmap l [split [string trim [ds::fault_rows $d]] \n] {lmap c [split [string range $l 1 end-1] |] {string trim $c}}]
    ilma::expect {[lmap r $rows {lindex $r 0}] eq [dict keys [ota::faults]]} "rows [lmap r $rows {lindex $r 0}]"
    foreach r $rows {
        set n [lindex $r 0]
        ilma::expect {[lindex $r 1] eq [dict get [ota::faults] $n] && [lindex $r 2] eq "planted $n" && [lindex $r 3] eq "gate_$n" && [lindex $r 4] eq "tt 1.5" && [lindex $r 5] eq "yes"} "row $r"
    }
    file delete [file join $d missize.txt]
    set rows [lmap l [split [string trim [ds::fault_rows $d]] \n] {lmap c [split [string range $l 1 end-1] |] {string trim $c}}]
    ilma::expect {[llength $rows] == [llength [dict keys [ota::faults]]]} "[llength $rows] rows"
    foreach r $rows {
        set want [expr {[lindex $r 0] eq "missize" ? "not run" : "yes"}]
        ilma::expect {[lindex $r 5] eq $want} "row $r"
    }
}
# the list is the one the Makefile runs and the sign-off's gates know
ilma::test "datasheet faults: ota::faults is OTA_FAULT_SIM (ota/ota.mk) and OTA_FAULTS (ota/layout.mk), the layout ones tests/faults.tcl's" {
    ilma::expect {[regexp -line {^OTA_FAULT_SIM\s*:=\s*(.*)$} [ilma::slurp [ilma::root ota ota.mk]] -> sim]} "no OTA_FAULT_SIM"
    ilma::expect {[regexp -line {^OTA_FAULTS\s*:=\s*(.*)$} [ilma::slurp [ilma::root ota layout.mk]] -> lay]} "no OTA_FAULTS"
    set sim [lmap f $sim {file rootname [file tail $f]}]
    set want [concat [lmap n $sim {list $n schematic}] [lmap n $lay {list $n layout}]]
    ilma::expect {[concat {*}$want] eq [ota::faults]} "Makefile: [concat {*}$want]; ota::faults: [ota::faults]"
    set t [ilma::slurp [ilma::root tests faults.tcl]]
    ilma::expect {[regexp -line {^\s*variable layout_gate \{(.*)\}$} $t -> g]} "no faults::layout_gate in tests/faults.tcl"
    ilma::expect {[dict keys $g] eq $lay} "faults::layout_gate [dict keys $g], OTA_FAULTS $lay"
}

ilma::test "datasheet: every picture it links is there; the plots are whole SVGs under 60 kB, titled with the run" {
    set md [sheet]
    set dir [file join $::work now]
    set links {}
    foreach {- p} [regexp -all -inline {!\[[^\]]*\]\(([^)]+)\)} $md] { lappend links $p }
    ilma::expect {[llength $links] >= 19} "[llength $links] pictures linked"
    set desc [ds::run_desc $::res]
    set plots {}
    foreach p $links {
        ilma::expect {![string match /* $p]} "$p: an absolute path"
        set f [file normalize [file join $dir $p]]
        ilma::expect {[file exists $f]} "$p links to nothing"
        if {[file tail [file dirname $f]] ne "plots"} continue
        lappend plots [file rootname [file tail $f]]
        set fh [open $f rb]; set t [read $fh]; close $fh
        ilma::expect {[string match {<?xml*<svg*} [string range $t 0 300]] && [string match *</svg>* [string range $t end-20 end]]} "$p is not a whole SVG"
        ilma::expect {[file size $f] < 60000} "$p is [file size $f] bytes"
        ilma::expect {[string first <script $t] < 0 && [string first /work/ $t] < 0 && [string first build/run $t] < 0} "$p carries a script or a path of the machine"
        ilma::expect {[string first $desc $t] >= 0} "$p does not say which run it shows ($desc)"
    }
    # the six pictures of a run with every result (the Monte Carlo and the CMFB's included)
    ilma::expect {[lsort $plots] eq [lsort {ota_bode ota_noise ota_swing ota_mc_vos ota_cm_settle ota_cm_loop}]} "plots linked: $plots"
    # each a picture of the datasheet's own folder, and the same bytes from a second run
    set again [file join $::work again]
    exec tclsh [ilma::root ota ota_plots.tcl] -res $::res $again
    foreach n $plots {
        ilma::expect {[ilma::slurp [file join $dir plots $n.svg]] eq [ilma::slurp [file join $again $n.svg]]} "$n.svg differs between two runs on the same results"
    }
}

ilma::test "datasheet: a result removed from a copy of the results reads \"not run\"; a copy never writes the committed datasheet" {
    set corners [ran $::res]
    set c [lindex $corners end]
    set copy [file join $::work res]
    file mkdir $copy
    foreach f [glob -directory $::res ota_*.txt ota_*.csv] { file copy $f $copy }
    file delete [file join $copy ota_noise_${c}_pex.txt] [file join $copy ota_cmloop_${c}_sch.txt]
    set md [write_sheet [file join $::work miss ota_datasheet.md] $copy]
    set pex [table $md "Extracted layout (Magic, R and C):"]
    set sch [table $md "Schematic (xschem netlist):"]
    foreach {t label} {pex "total in 20 Hz..10 kHz (uVrms)" pex "1/f corner (kHz)" sch "CM loop phase margin (deg)"} {
        ilma::expect {[cell [set $t] $label $c] eq "not run"} "$t $label at $c: [cell [set $t] $label $c]"
        # the other corners keep their figures
        foreach o [lrange $corners 0 end-1] {
            ilma::expect {[string is double -strict [cell [set $t] $label $o]]} "$t $label at $o: [cell [set $t] $label $o]"
        }
    }
    # the schematic's noise at that corner is still there
    set want [format %.2f [expr {[dict get [result ota_noise_${c}_sch] vn_band] * 1e6}]]
    ilma::expect {[cell $sch "total in 20 Hz..10 kHz (uVrms)" $c] eq $want} "sch noise at $c"
    ilma::expect {[string match "*Not the committed datasheet*" $md]} "a partial run is not marked as such"
    # without OUT a copy of the results is refused, before anything is written
    set before [file mtime [ilma::root ota ota_datasheet.md]]
    set ::env(ILMA_RES) $copy
    set rc [catch {exec tclsh [ilma::root ota ota_datasheet.tcl] 2>@1} msg]
    unset ::env(ILMA_RES)
    ilma::expect {$rc && [string match "*name OUT*" $msg]} "ILMA_RES without OUT: $msg"
    ilma::expect {[file mtime [ilma::root ota ota_datasheet.md]] == $before} "the committed datasheet was touched"
}

# --- the committed copy's guard -------------------------------------------------------
# A fake full-form result folder built from ota/ota.mk's bench list (not the datasheet's
# own): every bench on both views, cmloop on the schematic, the curves the benches write,
# and the Monte Carlo benches at the Makefile's full run count.
proc mk_benches {} {
    if {![regexp -line {^OTA_BENCHES\s*:=\s*(.*)$} [ilma::slurp [ilma::root ota ota.mk]] -> b]} { error "ota/ota.mk: no OTA_BENCHES" }
    return [string trim $b]
}
proc fake_full {dir {runs 300}} {
    file delete -force $dir
    file mkdir $dir
    set curves {ac noise swing cmfb cmloop}
    foreach c [ilma::spec::corners full] {
        foreach v {sch pex} {
            foreach b [mk_benches] {
                ilma::write $dir/ota_${b}_${c}_$v.txt "x 1\n"
                if {$b in $curves} { ilma::write $dir/ota_${b}_${c}_$v.csv "f,y\n1,1\n" }
            }
        }
        ilma::write $dir/ota_cmloop_${c}_sch.txt "x 1\n"
        ilma::write $dir/ota_cmloop_${c}_sch.csv "f,y\n1,1\n"
    }
    ilma::write $dir/ota_mc_tt_sch.txt "mc_runs $runs\n"
    ilma::write $dir/ota_mc_tt_sch.csv "run,vos\n0,0\n"
    ilma::write $dir/ota_psrr_tt_sch.txt "psrr_runs $runs\n"
    return $dir
}
ilma::test "datasheet guard: a complete full-form folder passes; each missing bench, view or curve names its corner" {
    set full [ds::full_runs]
    set d [fake_full [file join $::work full] $full]
    ilma::expect {[ds::missing $d] eq ""} "complete: [ds::missing $d]"
    ilma::expect {[ds::run_desc $d] eq "full form: [llength [ilma::spec::corners full]] corners, Monte Carlo $full runs"} [ds::run_desc $d]
    set c [lindex [ilma::spec::corners full] end]
    foreach f [glob -tails -directory $d ota_*_${c}_*] {
        file rename $d/$f $d/$f.off
        set m [ds::missing $d]
        file rename $d/$f.off $d/$f
        ilma::expect {$m eq [list "no complete results at $c"]} "without $f: $m"
    }
}
ilma::test "datasheet guard: the full form's missing corners and short Monte Carlo counts are named" {
    set full [ds::full_runs]
    set d [fake_full [file join $::work short] $full]
    set short [ilma::spec::corners short]
    set extra [lmap c [ilma::spec::corners full] { if {$c in $short} continue; set c }]
    ilma::expect {[llength $extra]} "the full form has no corner beyond the short one's"
    # the short form: its corners only, 30 runs
    foreach c $extra { foreach f [glob -directory $d ota_*_${c}_*] { file delete $f } }
    ilma::write $d/ota_mc_tt_sch.txt "mc_runs 30\n"
    ilma::write $d/ota_psrr_tt_sch.txt "psrr_runs 30\n"
    set m [ds::missing $d]
    ilma::expect {[lindex $m 0] eq "no complete results at [join $extra {, }]"} "corners: $m"
    ilma::expect {"Monte Carlo of 30 runs where the full form has $full" in $m} "Monte Carlo count: $m"
    ilma::expect {"PSRR of 30 runs where the full form has $full" in $m} "PSRR count: $m"
    ilma::expect {[llength $m] == 3} "more than named: $m"
    ilma::expect {[ds::run_desc $d] eq "short form: [llength $short] corners, Monte Carlo 30 runs"} [ds::run_desc $d]
    # the Monte Carlo alone short, and then gone
    set d [fake_full [file join $::work mc] $full]
    ilma::write $d/ota_mc_tt_sch.txt "mc_runs 299\n"
    ilma::expect {[ds::missing $d] eq [list "Monte Carlo of 299 runs where the full form has $full"]} [ds::missing $d]
    file delete $d/ota_mc_tt_sch.txt
    ilma::expect {[lindex [ds::missing $d] end] eq "no Monte Carlo run"} [ds::missing $d]
    file delete $d/ota_psrr_tt_sch.txt
    ilma::expect {"no PSRR run" in [ds::missing $d]} [ds::missing $d]
}


# The committed datasheet says which run its figures come from: every bench run of the
# full form as make runs it (ota-sim, ota-pexsim of ota/ota.mk), each with the
# fingerprint of what it simulated. CI runs the short form; here every fingerprint is
# rebuilt from the committed sources and this run's extraction without simulating
# (ota/ota_bench.tcl with ILMA_DECK_ONLY=1: 121 decks, about 25 s of one core), and the
# page's table must be what make would run now, fingerprint for fingerprint (the gate's
# own edges: tests/test_loop.tcl beh_datasheet_records_gate_edges).
ilma::test "datasheet: the committed one's records are what make would run now, each fingerprint rebuilt from the committed sources" {
    ilma::expect {[file exists [ilma::root build ota ota_pex.spice]]} "no extraction build/ota/ota_pex.spice (make ota-pex)"
    set runs [ilma::records::make_runs {ota-sim ota-pexsim} ota/ota_bench.tcl]
    set nc [llength [ilma::spec::corners full]]
    ilma::expect {[llength $runs] == 17 * $nc + 2} "make lists [llength $runs] bench runs for $nc corners"
    set want {}
    foreach r $runs {
        lassign $r name args
        set rc [catch {exec env ILMA_DECK_ONLY=1 tclsh [ilma::root ota ota_bench.tcl] {*}$args 2>@1} p]
        ilma::expect {!$rc && [regexp {^[0-9a-f]{16}$} $p]} "ota_bench.tcl $args, deck only: $p"
        lappend want [list $name $args $p]
    }
    set p [ilma::records::check [ilma::slurp [ilma::root ota ota_datasheet.md]] $want]
    ilma::expect {![llength $p]} "ota/ota_datasheet.md is stale (make): [join [lrange $p 0 4] {; }][expr {[llength $p] > 5 ? " and [expr {[llength $p] - 5}] more" : ""}]"
}
# A bench run for real writes into its result the fingerprint its deck-only run gives
# (the short form's runs of this flow, each corner and view that ran)
ilma::test "datasheet: each bench result's deck fingerprint is its deck-only one" {
    set n 0
    foreach f [glob -nocomplain -directory $::res ota_*_sch.txt ota_*_pex.txt] {
        if {![regexp {^ota_([a-z]+)_(.+)_(sch|pex)\.txt$} [file tail $f] -> b c v]} continue
        if {$b in {mc psrr}} continue
        set r [ilma::results $f]
        ilma::expect {[dict exists $r deck]} "[file tail $f] holds no deck fingerprint"
        set p [exec env ILMA_DECK_ONLY=1 tclsh [ilma::root ota ota_bench.tcl] $b $c $v]
        ilma::expect {[dict get $r deck] eq $p} "[file tail $f]: deck [dict get $r deck], deck-only $p"
        if {[incr n] == 6} break
    }
    ilma::expect {$n == 6} "$n bench results with a fingerprint"
}
