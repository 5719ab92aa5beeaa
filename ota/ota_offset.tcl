# The OTA's offset from mismatch, by a route independent of the Monte Carlo's own sigma:
# the kit's mismatch law (what each device draws and how it scales, read from the kit's
# files), the offset's sensitivity to each drawn parameter of each device (a nominal deck,
# each parameter moved by its own sigma both ways), and, per Monte Carlo sample, the
# offset those sensitivities predict from the deviations that sample drew (read back
# from ngspice). A sample's offset against its own prediction is deterministic: the
# 30-sample sigma's own spread (about 13 %) does not enter it, so a 10 % error in the
# bench or in the hand figure is seen in CI.
# Sourced by ota_bench.tcl (mc), ota_size.tcl (the hand figure) and the tests.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval ota::offset {
    # every parameter the kit's mismatch sections draw per MOS instance
    variable params {delvto factuo l w}
    # the parameters' values with no mismatch (l and w: the drawn size)
    variable nominal {delvto 0 factuo 1}
    # law's answers by model, read once per process
    variable laws [dict create]
}

# The kit's mismatch law of one model (sg13_hv_nmos, sg13_hv_pmos): for each drawn
# parameter, its law and coefficient. "area": sigma = coef / sqrt(m W L), W L in um2 (W the
# instance's total width, all fingers, one draw for the instance); "abs": sigma = coef
# (m, for l and w: the same 3 nm on any size). The form of each draw is checked against the
# kit's subcircuit (sg13g2_moshv_mod_mismatch.lib), the coefficients come from
# sg13g2_moshv_mismatch.lib: a kit that draws otherwise stops here instead of being
# estimated with the wrong law.
proc ota::offset::law {model} {
    variable params
    variable laws
    if {[dict exists $laws $model]} { return [dict get $laws $model] }
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} { error "no mismatch law for \"$model\"; the MOS models are sg13_hv_nmos, sg13_hv_pmos" }
    set sf [file join [ilma::models] sg13g2_moshv_mod_mismatch.lib]
    set cf [file join [ilma::models] sg13g2_moshv_mismatch.lib]
    set sub [ilma::slurp $sf]
    # the subcircuit's own text: from its .subckt line to the next .ends
    if {![regexp -indices -line "^\\.subckt\\s+$model\\s" $sub at]} { error "$sf: no .subckt $model" }
    set i [lindex $at 0]
    set e [string first "\n.ends" $sub $i]
    if {$e < 0} { error "$sf: .subckt $model has no .ends" }
    set sub [string range $sub $i $e]
    set coefs [ilma::slurp $cf]
    # the draw of each parameter as the kit writes it; every branch of the subcircuit
    # (finger counts, rfmode) must draw it alike
    set forms {
        delvto {area {delvto='agauss\(0,\s*(\w+)/sqrt\(m\*l\*w\*1e12\),\s*\(mm_ok != 1 \? 0 : 1\)\)'}}
        factuo {area {factuo='agauss\(1,\s*(\w+)/sqrt\(m\*l\*w\*1e12\),\s*\(mm_ok != 1 \? 0 : 1\)\)'}}
        l      {abs  {\sl='agauss\(l,\s*(\w+),\s*\(mm_ok != 1 \? 0 : 1\)\)'}}
        w      {abs  {\sw='agauss\(w,\s*(\w+),\s*\(mm_ok != 1 \? 0 : 1\)\)'}}
    }
    set ninst [regexp -all -line {^\s*N\S+\s} $sub]
    set r [dict create]
    foreach p $params {
        lassign [dict get $forms $p] kind re
        set hits [regexp -all -inline $re $sub]
        set names [lsort -unique [lmap {- n} $hits {set n}]]
        if {[llength $hits] / 2 != $ninst || [llength $names] != 1} {
            error "$sf, $model: $p is not drawn as [expr {$kind eq "area" ? "coef/sqrt(m*l*w)" : "an absolute sigma"}] by every instance line; the offset check knows that law only"
        }
        set n [lindex $names 0]
        if {![regexp -line "^\\.param\\s+$n\\s*=\\s*(\\S+)" $coefs -> v] || ![string is double -strict $v]} {
            error "$cf: no .param $n"
        }
        dict set r $p [dict create law $kind coef $v]
    }
    dict set laws $model $r
    return $r
}

# Sigma of each drawn parameter of one device (w, l in um; m the multiplier): delvto in
# V, factuo relative, l and w in m.
proc ota::offset::sigmas {model w l {m 1}} {
    set r [dict create]
    dict for {p x} [law $model] {
        dict with x {}
        dict set r $p [expr {$law eq "area" ? $coef / sqrt($m * $w * $l) : $coef}]
    }
    return $r
}

# The MOS devices of a size table as the bench instantiates them: dev, model, w, l (um),
# m and the instance path of the kit's PSP device (ipath: cell -> subcircuit path).
proc ota::offset::devices {sizes ipath} {
    set r {}
    foreach row $sizes {
        if {[dict get $row model] ni {sg13_hv_nmos sg13_hv_pmos}} continue
        set d [string tolower [dict get $row dev]]
        set psp [expr {[dict get $row model] eq "sg13_hv_nmos" ? "nsg13_hv_nmos" : "nsg13_hv_pmos"}]
        lappend r [dict create dev $d cell [dict get $row cell] model [dict get $row model] \
            w [dict get $row w] l [dict get $row l] m [dict get $row m] \
            path "n.[dict get $ipath [dict get $row cell]].x$d.$psp"]
    }
    return $r
}

# A device's parameter value with no mismatch: l and w in m.
proc ota::offset::Nominal {dev p} {
    variable nominal
    if {$p in {l w}} { return [expr {[dict get $dev $p] * 1e-6}] }
    return [dict get $nominal $p]
}

# Control-script lines, inside the Monte Carlo's loop after a sample's analysis: each
# device's drawn deviations from nominal, one line per device "run dev ddelvto dfactuo dl
# dw" into file (deviations, so that ngspice's six printed digits resolve 3 nm on a
# 453 um width).
proc ota::offset::draws_ctl {devs file} {
    variable params
    set t ""
    foreach d $devs {
        set vs {}
        foreach p $params {
            append t "let mm_$p = @[dict get $d path]\[$p\] - [format %.12g [Nominal $d $p]]\n"
            lappend vs "\$&mm_$p"
        }
        append t "echo \"\$&run [dict get $d dev] [join $vs { }]\" >> $file\n"
    }
    return $t
}

# The nominal deck's control script: the Monte Carlo's own sweep (sweep: its dc line), and
# every node voltage along it into file, from which nodeset takes the point at vod = 0.
proc ota::offset::nominal_ctl {sweep file} {
    return "set wr_singlescale\nset wr_vecnames\n$sweep\nwrdata $file all\n"
}

# .nodeset lines from row `row` of nominal_ctl's file: every circuit node (the PSP
# devices' internal nodes, named with #, are left to the solver). An operating point
# started there after a parameter moved by one sigma converges in a few Newton steps; from
# scratch, the servo's loop gain made ngspice's homotopies fail near vod = 0 and land on a
# false solution.
proc ota::offset::nodeset {file row} {
    set lines [split [string trim [ilma::slurp $file]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set vals [regexp -all -inline {\S+} [lindex $lines [expr {$row + 1}]]]
    if {[llength $names] < 2 || [llength $vals] != [llength $names]} { error "$file: no row $row of [llength $names] values" }
    set ns {}
    foreach n [lrange $names 1 end] v [lrange $vals 1 end] {
        if {[string match *#* $n]} continue
        lappend ns "v($n)=$v"
    }
    return ".nodeset [join $ns "\n+ "]\n"
}

# Control script of the sensitivity deck (the same bench on the corner's nominal models,
# with the nominal solution at vod = 0 as nodeset): the offset there, then each parameter
# of each device moved by +-its sigma, one at a time. Lines "nom vid" and "dev param dx
# vid" (dx = +-sigma) into file; each op makes a plot of its own, so its vector is written
# before the next.
proc ota::offset::sens_ctl {devs file} {
    variable params
    set t "alter Vtgt dc = 0\nop\nlet vid = v(inp)-v(inn)\necho \"nom \$&vid\" >> $file\n"
    foreach d $devs {
        set sg [sigmas [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d m]]
        foreach p $params {
            set at "@[dict get $d path]\[$p\]"
            set x0 [Nominal $d $p]
            set s [dict get $sg $p]
            foreach k {1 -1} {
                append t "alter $at = [format %.12g [expr {$x0 + $k * $s}]]\nop\nlet vid = v(inp)-v(inn)\n"
                append t "echo \"[dict get $d dev] $p [format %.6g [expr {$k * $s}]] \$&vid\" >> $file\n"
            }
            append t "alter $at = [format %.12g $x0]\n"
        }
    }
    return $t
}

# The sensitivity file read back: dict nom VID, sens {dev {param {sigma S plus minus}}}
# with S in V per unit of the parameter (central difference over +-sigma), plus and minus
# the offset's moves at +sigma and -sigma.
proc ota::offset::read_sens {file} {
    set r [dict create sens [dict create]]
    set n 0
    set pm [dict create]
    foreach line [split [string trim [ilma::slurp $file]] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "nom" && [llength $f] == 2 && [string is double -strict [lindex $f 1]]} { dict set r nom [lindex $f 1]; continue }
        if {[llength $f] != 4} { error "$file:$n: not \"dev param dx vid\"" }
        lassign $f d p dx v
        foreach x [list $dx $v] { if {![string is double -strict $x]} { error "$file:$n: \"$x\" is not a number" } }
        dict set pm $d $p [expr {$dx > 0 ? "plus" : "minus"}] [list $dx $v]
    }
    if {![dict exists $r nom]} { error "$file: no nominal offset (line \"nom ...\")" }
    dict for {d ps} $pm {
        dict for {p x} $ps {
            if {[dict size $x] != 2} { error "$file: $d $p is not moved both ways" }
            lassign [dict get $x plus] dp vp
            lassign [dict get $x minus] dm vm
            dict set r sens $d $p [dict create sigma $dp S [expr {($vp - $vm) / ($dp - $dm)}] \
                plus [expr {$vp - [dict get $r nom]}] minus [expr {$vm - [dict get $r nom]}]]
        }
    }
    return $r
}

# A sensitivity run that went wrong (an operating point landed on a false solution, as
# ngspice's homotopies did from scratch near vod = 0): the offset's moves by +sigma and by
# -sigma must be opposite and alike within 10 % (1 uV allowed for the parameters that
# hardly move it). Returns the problems, or an empty list.
proc ota::offset::sens_problems {sens} {
    set why {}
    dict for {d ps} [dict get $sens sens] {
        dict for {p x} $ps {
            set a [dict get $x plus]; set b [dict get $x minus]
            if {abs($a + $b) > 0.1 * abs($a - $b) + 1e-6} {
                lappend why [format "%s %s: the offset moved %.4g V at +sigma and %.4g V at -sigma" $d $p $a $b]
            }
        }
    }
    return $why
}

# The linear sigma of the offset: sqrt(sum (S sigma)^2) over every device and parameter,
# and each term's share of the variance (dict dev.param -> share).
proc ota::offset::linear_sigma {sens} {
    set var 0.0
    set parts [dict create]
    dict for {d ps} [dict get $sens sens] {
        dict for {p x} $ps {
            set v [expr {([dict get $x S] * [dict get $x sigma])**2}]
            set var [expr {$var + $v}]
            dict set parts $d.$p $v
        }
    }
    set shares [dict create]
    dict for {k v} $parts { dict set shares $k [expr {$var > 0 ? $v / $var : 0}] }
    return [list [expr {sqrt($var)}] $shares]
}

# The draws file read back: dict run -> dev -> {param deviation}.
proc ota::offset::read_draws {file devs} {
    variable params
    set r [dict create]
    set n 0
    foreach line [split [string trim [ilma::slurp $file]] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 + [llength $params]} { error "$file:$n: not \"run dev [join [lmap p $params {string cat d $p}] { }]\"" }
        set k [expr {int(round([lindex $f 0]))}]
        set x [dict create]
        foreach p $params v [lrange $f 2 end] {
            if {![string is double -strict $v]} { error "$file:$n: $p \"$v\" is not a number" }
            dict set x $p $v
        }
        dict set r $k [lindex $f 1] $x
    }
    set names [lsort [lmap d $devs {dict get $d dev}]]
    dict for {k x} $r {
        if {[lsort [dict keys $x]] ne $names} { error "$file: sample $k has the draws of [llength [dict keys $x]] devices, not of the [llength $names] in the deck" }
    }
    return $r
}

# Each sample's predicted offset: the nominal offset plus the sum over devices and
# parameters of S times the sample's deviation from nominal. A list in run order.
proc ota::offset::predict {sens draws devs} {
    variable params
    set nom [dict get $sens nom]
    set out {}
    foreach k [lsort -integer [dict keys $draws]] {
        set v $nom
        foreach d $devs {
            set dn [dict get $d dev]
            foreach p $params {
                set v [expr {$v + [dict get $sens sens $dn $p S] * [dict get $draws $k $dn $p]}]
            }
        }
        lappend out $v
    }
    return $out
}

# The drawn deviations over devices and samples, each divided by the sigma the kit's law
# gives it: dict param -> list of normalized deviations (a unit normal if the draws follow
# the law), over all devices of the list.
proc ota::offset::normalized {draws devs} {
    variable params
    set r [dict create]
    foreach d $devs {
        set sg [sigmas [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d m]]
        dict for {k x} $draws {
            foreach p $params {
                dict lappend r $p [expr {[dict get $x [dict get $d dev] $p] / [dict get $sg $p]}]
            }
        }
    }
    return $r
}

proc ota::offset::Mean {l} { expr {[tcl::mathop::+ 0.0 {*}$l] / [llength $l]} }
proc ota::offset::Sd {l} {
    set mu [Mean $l]; set q 0.0
    foreach x $l { set q [expr {$q + ($x - $mu)**2}] }
    expr {sqrt($q / ([llength $l] - 1))}
}

# The gate of the bench against its prediction, on the same samples: the sigma of the
# offsets over the sigma of the predictions within 1 +- tol, and the rms of the
# differences (sample by sample) within tol of the predictions' sigma (a wrong sign or a
# device swapped keeps a sigma but not the samples). Returns "" or the reasons.
proc ota::offset::verdict {vos pred tol} {
    if {[llength $vos] != [llength $pred] || [llength $vos] < 2} { return "[llength $vos] offsets against [llength $pred] predictions" }
    foreach x [concat $vos $pred] {
        if {![string is double -strict $x] || $x != $x} { return "\"$x\" is not a number" }
    }
    set sp [Sd $pred]
    if {!($sp > 0)} { return "the predictions do not spread (sigma $sp)" }
    set ratio [expr {[Sd $vos] / $sp}]
    set q 0.0
    foreach a $vos b $pred { set q [expr {$q + ($a - $b)**2}] }
    set rms [expr {sqrt($q / [llength $vos]) / $sp}]
    set why {}
    if {abs($ratio - 1) > $tol} { lappend why [format "sigma ratio %.4f outside 1 +- %g" $ratio $tol] }
    if {$rms > $tol} { lappend why [format "rms difference %.4f of the predicted sigma, above %g" $rms $tol] }
    return [join $why "; "]
}

# The Monte Carlo's samples from its CSV (ota_bench.tcl mc): {vos vos_pred} per run, in
# run order; a damaged row is named by file, line and column.
proc ota::offset::samples {file} {
    ilma::csv_columns $file {run vos vos_pred}
    set rows [ilma::csv_read $file [list ilma::csv_numeric {run vos vos_pred}]]
    return [lmap r [lsort -integer -index 1 [lmap r $rows {list $r [dict get $r run]}]] {
        list [dict get [lindex $r 0] vos] [dict get [lindex $r 0] vos_pred]}]
}

# What the draws say about the kit's law in the deck: every device draws every parameter
# in every sample (no instance left without mismatch), the draws divided by the law's
# sigma spread by 1 +- tol per parameter over all devices and samples, no two instances
# draw the same sequence (one draw shared by several devices), and no two samples repeat
# (a seed that restarts). Returns the problems found, or an empty list.
proc ota::offset::law_problems {draws devs tol} {
    variable params
    set why {}
    dict for {k x} $draws {
        foreach d $devs {
            foreach p $params {
                if {[dict get $x [dict get $d dev] $p] == 0} { lappend why "sample $k: [dict get $d dev] drew no $p" }
            }
        }
    }
    dict for {p z} [normalized $draws $devs] {
        set s [Sd $z]
        if {abs($s - 1) > $tol} { lappend why [format "%s: the draws spread %.3f of the law's sigma, outside 1 +- %g" $p $s $tol] }
    }
    # one sequence per instance and parameter (delvto, the parameter that matters most)
    set seqs [dict create]
    foreach d $devs {
        set sg [dict get [sigmas [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d m]] delvto]
        set q [lmap k [lsort -integer [dict keys $draws]] {format %.3f [expr {[dict get $draws $k [dict get $d dev] delvto] / $sg}]}]
        if {[dict exists $seqs $q]} { lappend why "[dict get $seqs $q] and [dict get $d dev] drew the same delvto in every sample" }
        dict set seqs $q [dict get $d dev]
    }
    set seen [dict create]
    dict for {k x} $draws {
        set key [lmap d $devs {dict get $x [dict get $d dev] delvto}]
        if {[dict exists $seen $key]} { lappend why "samples [dict get $seen $key] and $k drew alike" }
        dict set seen $key $k
    }
    return $why
}
