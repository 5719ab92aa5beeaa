#!/usr/bin/env tclsh
# The noise check the brief asks for ("trnoise sources that are checked against .noise on
# a static case"): the OTA's input-referred noise as the behavioural view sizes it
# (loop/beh_params.csv's two parameters: S(f) = vn_white^2 + kf/f, kf from vn_1k)
# rebuilt as transient noise sources, run in a static transient, and its Welch spectrum
# held against the OTA bench's .noise spectrum within 1 dB. The brief names the check
# but no tolerance: the 1 dB is ours (a factor of 2 in power is 3 dB, in density 6 dB).
#   tclsh loop/noise_check.tcl ?-corner tt? ?-spectrum CSV? ?-seed N? ?-out DIR?
#                              ?-model 1f|alpha? ?-freqs LIST? ?-n K? ?-white F?
#   CSV    the bench's spectrum (f,vn: Hz, V/rtHz, differential); its figures are the
#          .txt beside it (vn_white, vn_1k). Default build/ota/res/ota_noise_<corner>_sch.csv
#   DIR    gets noise_check_<corner>.txt (default build/ota/res), `key value` lines
#   -model alpha  the sources follow the measured-slope model vn_white^2 + k/f^alpha
#          instead (noise_check_<corner>_alpha.txt); the two-parameter model is the
#          behavioural view's, so it is the default
#   -freqs the check frequencies (Hz); -n K both records 2^K steps; -white F the white
#          source's sigma times F (the planted fault of tests/test_noise_check.tcl)
#
# The bench (ideal elements only): a differential voltage made of trrandom sources after
# `setseed` (trnoise cannot be seeded here; trrandom can): a white part held per step TS,
# sigma = vn_white / sqrt(2 TS), whose samples taken once a step are independent, so
# flat to 1/(2 TS); and the 1/f part as loop/beh_noise.tcl's bank (its corners 2 a
# decade from its 1 Hz, its weights kf ln r a section) in continuous time: each section
# a current trrandom into 1 ohm || C, corner f_k, DC level 2 kf ln r / (pi f_k). The
# bank reaches 1.5 decades above the highest frequency checked, so its top end stays
# out of the band.
#
# Two records, because one cannot be both fine and long: resolving 20 Hz to a scatter
# well under a dB takes minutes of noise (the scatter goes as 1 / sqrt(record time x
# band width): 134 s over the 16 Hz band around 20 Hz is 0.13 dB), and 100 kHz a step of
# a microsecond; ngspice spends about 4.5 time points a step (each trrandom value is a
# breakpoint), so one record at 1 us over 134 s would be 6e8 points. The low record
# (TS 128 us, 2^20 steps, 134 s) serves the frequencies up to where its sampling moves
# the spectrum by 0.1 dB (500 Hz), the high record (TS 1 us, 2^20 steps, 1.05 s) the
# rest; each frequency takes the record whose estimate scatters least among those that
# resolve it, and the high record's segments are long enough for the low record's top
# frequency as well: a cross-check between two records of different seeds (N, N+1).
# Counts, never seconds, set both: 2^20 steps each, the two side by side.
#
# Each frequency's value is the mean density over the Welch bins within 1/6 decade of
# it, for the transient and for the references alike (.noise interpolated log-log,
# the model, the bench's own expected spectrum), so the band's shape cancels. The
# scatter that remains is reported per frequency (1 sigma, from the count of segments
# and bins and the Hann window's bin correlation).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] beh_noise.tcl]
source [file join [file dirname [file normalize [info script]]] loop_files.tcl]

namespace eval nchk {
    variable usage "usage: tclsh loop/noise_check.tcl ?-corner tt? ?-spectrum CSV? ?-seed N? ?-out DIR? ?-model 1f|alpha? ?-freqs LIST? ?-n K? ?-white F?"
    variable freqs {20 50 100 200 500 1000 2000 5000 10000 20000 50000 100000}
    # our tolerance, not the brief's (it gives none)
    variable tol_db 1.0
    # half-width of the averaging band, decades
    variable band 0.1666666666666667
    # name TS log2(steps) seed offset
    variable records {low 128e-6 20 0  high 1e-6 20 1}
    # a record serves a frequency only where its sampling moves the expected spectrum
    # by no more than this (dB)
    variable bias_max 0.1
    # the band's lowest bin at least this many bins up, so that the Hann window's
    # smoothing of a 1/f slope stays below 0.02 dB; at least this many segments
    variable min_bin 16
    variable min_segs 8
    # the bank's top above the highest frequency checked, decades
    variable bank_above 1.5
    # the sources in microvolts: ngspice's absolute tolerances (vntol 1 uV) would sit at
    # the signal's own size in volts
    variable unit 1e6
    # the measured slope is fitted where 1/f dominates (at 1 kHz, 97 % of the density at tt)
    variable fit_lo 20.0
    variable fit_hi 1000.0
    variable pi [expr {acos(-1)}]
    # the package's folder for the child processes that run the decks
    variable lib [file normalize [file join [file dirname [info script]] .. tcl]]
}

# The gate: 1 when every deviation (dB) is a number within tol of 0; an empty list is not
# a pass (nothing was checked).
proc loop::noise_gate {devs tol} {
    if {![llength $devs]} { return 0 }
    foreach d $devs {
        if {![ilma::agree $d 0.0 $tol]} { return 0 }
    }
    return 1
}

proc nchk::args {argv} {
    variable usage; variable freqs
    set o [dict create corner tt seed 1 model 1f freqs $freqs n "" white 1.0 spectrum "" \
        out [ilma::root build ota res]]
    set known {-corner -spectrum -seed -out -model -freqs -n -white}
    while {[llength $argv]} {
        set argv [lassign $argv k]
        if {$k ni $known} { error "unknown option \"$k\"; the options are [join $known {, }]. $usage" }
        if {![llength $argv]} { error "$k needs a value. $usage" }
        set argv [lassign $argv v]
        dict set o [string range $k 1 end] $v
    }
    if {![regexp {^[a-z_]+$} [dict get $o corner]]} { error "-corner \"[dict get $o corner]\" is not a corner name" }
    set s [dict get $o seed]
    if {![string is integer -strict $s] || $s < 0 || $s > 2147483646} { error "-seed \"$s\" is not a whole number from 0 to 2147483646" }
    if {[dict get $o model] ni {1f alpha}} { error "-model \"[dict get $o model]\" is not 1f or alpha" }
    set fl [dict get $o freqs]
    if {![llength $fl]} { error "-freqs is empty" }
    foreach f $fl {
        if {![string is double -strict $f] || $f <= 0 || $f == inf} { error "-freqs: \"$f\" is not a frequency" }
    }
    dict set o freqs [lsort -real -unique $fl]
    set n [dict get $o n]
    if {$n ne "" && (![string is integer -strict $n] || $n < 10 || $n > 24)} { error "-n \"$n\" is not an exponent from 10 to 24 (2^K steps a record)" }
    set w [dict get $o white]
    if {![string is double -strict $w] || $w <= 0 || $w == inf} { error "-white \"$w\" is not a positive factor" }
    if {[dict get $o spectrum] eq ""} {
        dict set o spectrum [ilma::root build ota res ota_noise_[dict get $o corner]_sch.csv]
    }
    dict set o spectrum [file normalize [dict get $o spectrum]]
    dict set o figures [file rootname [dict get $o spectrum]].txt
    dict set o out [file normalize [dict get $o out]]
    foreach k {spectrum figures} {
        if {![file readable [dict get $o $k]]} { error "no [dict get $o $k]: run the OTA noise bench (tclsh ota/ota_bench.tcl noise_[dict get $o corner]_sch)" }
    }
    return $o
}

# The .noise spectrum as two lists (f ascending, S = vn^2).
proc nchk::spectrum {file} {
    ilma::csv_columns $file {f vn}
    set fs {}; set ss {}
    foreach r [ilma::csv_read $file {ilma::csv_numeric {f vn}}] {
        set f [dict get $r f]; set v [dict get $r vn]
        if {$f <= 0 || $v <= 0} { error "$file: f $f, vn $v: a spectrum needs positive values" }
        if {[llength $fs] && $f <= [lindex $fs end]} { error "$file: f $f does not ascend" }
        lappend fs $f; lappend ss [expr {$v * $v}]
    }
    if {[llength $fs] < 2} { error "$file: fewer than two points" }
    return [list $fs $ss]
}

# The density at f by log-log interpolation (the spectrum is 20 points a decade).
proc nchk::at {sp f} {
    lassign $sp fs ss
    if {$f < [lindex $fs 0] || $f > [lindex $fs end]} { error "the .noise spectrum ([lindex $fs 0] .. [lindex $fs end] Hz) does not reach $f Hz" }
    set lo 0; set hi [expr {[llength $fs] - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $fs $m] <= $f} { set lo $m } else { set hi $m }
    }
    set f1 [lindex $fs $lo]; set f2 [lindex $fs $hi]
    set t [expr {log($f / $f1) / log($f2 / $f1)}]
    expr {exp((1.0 - $t) * log([lindex $ss $lo]) + $t * log([lindex $ss $hi]))}
}

# The measured slope: a least-squares line through log(S - vn_white^2) against log f
# over fit_lo..fit_hi; {alpha k} of k / f^alpha.
proc nchk::fit_alpha {sp vw} {
    variable fit_lo; variable fit_hi
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set m 0
    foreach f [lindex $sp 0] s [lindex $sp 1] {
        if {$f < $fit_lo || $f > $fit_hi || $s <= $vw * $vw} continue
        set x [expr {log($f)}]; set y [expr {log($s - $vw * $vw)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        incr m
    }
    if {$m < 3} { error "the .noise spectrum has fewer than 3 points above its white floor between $fit_lo and $fit_hi Hz" }
    set b [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $m}]
    return [list [expr {-$b}] [expr {exp($a)}]]
}

# The model S(f) = w2 + k / f^alpha.
proc nchk::model {m f} {
    lassign $m w2 k alpha
    expr {$w2 + $k / pow($f, $alpha)}
}

# The bank for the model {w2 k alpha} up to ftop: {fk var} a section. The corners and,
# at alpha 1, the variances are loop::flicker_bank's (kf ln r each, corner spacing r);
# a slope alpha weights each section by sin(pi alpha / 2) f_k^(1 - alpha), which makes
# the dense sum k / f^alpha (the Lorentzians' integral over ln f_k).
proc nchk::bank {m ftop} {
    variable pi
    lassign $m w2 k alpha
    set out {}
    foreach b [loop::flicker_bank [expr {2.0 * $ftop}] $k] {
        lassign $b fk rho sx
        lappend out [list $fk [expr {$sx * $sx * sin($pi * $alpha / 2.0) * pow($fk, 1.0 - $alpha)}]]
    }
    return $out
}

# The bench's own spectrum, continuous (ts 0) or as sampled once a step of ts: the white
# part w2 (independent samples: flat) plus each section, a held input through its RC
# sampled at the hold instants, i.e. exactly a first-order recursion with pole
# rho = exp(-2 pi f_k ts) and the section's DC level L0 = 2 var / (pi f_k).
proc nchk::bench_psd {w2 bank ts f} {
    variable pi
    set s $w2
    if {$ts == 0} {
        foreach b $bank {
            lassign $b fk var
            set s [expr {$s + 2.0 * $var / ($pi * $fk) / (1.0 + ($f / $fk) ** 2)}]
        }
        return $s
    }
    set c [expr {cos(2.0 * $pi * $f * $ts)}]
    foreach b $bank {
        lassign $b fk var
        set r [expr {exp(-2.0 * $pi * $fk * $ts)}]
        set s [expr {$s + 2.0 * $var / ($pi * $fk) * (1.0 - $r) ** 2 / (1.0 - 2.0 * $r * $c + $r * $r)}]
    }
    return $s
}

# The frequencies of one averaging band on a log grid (for choices made before any bin
# exists).
proc nchk::band_grid {f} {
    variable band
    set g {}
    for {set i -32} {$i <= 32} {incr i} { lappend g [expr {$f * pow(10.0, $band * $i / 32.0)}] }
    return $g
}

proc nchk::mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
proc nchk::db {a b} { expr {10.0 * log10($a / $b)} }
# The deviation of the largest magnitude, with its sign: items {deviation where ...}.
# {deviation where}, the first of equals; {0.0 ""} for none. The check's verdict takes
# the model's over the band, its record every such largest (tests/test_extremes.tcl).
proc nchk::largest {items} {
    set worst 0.0; set at ""
    foreach {d f} $items {
        if {$at eq "" || abs($d) > abs($worst)} { set worst $d; set at $f }
    }
    list $worst $at
}

# The check's verdict and the models' largest deviations over the band: pts {f density
# ...}, the .noise points of the band; m1, ma the two models; model the one the sources
# follow (alpha or not); devs_tran the transient's deviations at the check frequencies.
# {band_dev verdict}, band_dev the {deviation f} of m1 and of ma (largest). Held on
# unequal deviations in both orders by tests/test_extremes.tcl.
proc nchk::judge {pts m1 ma model devs_tran tol_db} {
    set band_dev {}
    foreach m [list $m1 $ma] {
        lappend band_dev [largest [concat {*}[lmap {f s} $pts {list [db [model $m $f] $s] $f}]]]
    }
    set mband [lindex $band_dev [expr {$model eq "alpha" ? 1 : 0}] 0]
    list $band_dev [expr {[loop::noise_gate [concat $devs_tran [list $mband]] $tol_db] ? "pass" : "fail"}]
}
# The record's largest deviations: res, each check frequency's Band (dev_tran dev_model
# dev_alpha scatter), and band_dev (judge's). {lines raw}: the record's key value list
# dev_tran_max .. scatter_max, and {dev_tran its_f band_m1 its_f band_ma its_f scatter}
# unformatted for the summary line. Held on unequal deviations in both orders by
# tests/test_extremes.tcl.
proc nchk::maxima {res freqs band_dev} {
    foreach q {dev_tran dev_model dev_alpha scatter} { set dev($q) {} }
    foreach f $freqs {
        set e [dict get $res $f]
        set k [format %.0f $f]
        foreach q {dev_tran dev_model dev_alpha scatter} { lappend dev($q) [dict get $e $q] $k }
    }
    lassign [largest $dev(dev_tran)] wt wat
    lassign [largest $dev(dev_model)] wm wmat
    lassign [largest $dev(dev_alpha)] wa waat
    lassign [largest $dev(scatter)] sc
    lassign [lindex $band_dev 0] bm bmat
    lassign [lindex $band_dev 1] ba baat
    list [list dev_tran_max [format %.3f $wt] dev_tran_max_at $wat \
        dev_model_max [format %.3f $wm] dev_model_max_at $wmat \
        dev_alpha_max [format %.3f $wa] dev_alpha_max_at $waat \
        dev_model_band_max [format %.3f $bm] dev_model_band_max_at [format %.6g $bmat] \
        dev_alpha_band_max [format %.3f $ba] dev_alpha_band_max_at [format %.6g $baat] \
        scatter_max [format %.3f $sc]] [list $wt $wat $bm $bmat $ba $baat $sc]
}

# The deck of one record: sources in microvolts (unit), the output d in volts.
proc nchk::deck {name ts nsteps seed w2 bank} {
    variable unit; variable pi
    # the white source: a held Gaussian, variance w2 / (2 ts) (density w2 to 1/(2 ts))
    set sw [expr {$unit * sqrt($w2 / (2.0 * $ts))}]
    set t "* ILMA noise check, record $name: TS $ts s, 2^[expr {int(round(log($nsteps) / log(2)))}] steps, setseed $seed
* A differential noise voltage v(np,nn) = v(d) from trrandom sources (one Gaussian value
* held per step TS); node voltages in units of [expr {1.0 / $unit}] V, the output in V.
* white: sigma = vn_white / sqrt(2 TS) into 1 ohm
Iw 0 w trrandom(2 $ts 0 [format %.10g $sw] 0)
Rw w 0 1
"
    set sum "v(w)"
    set ic ""
    set k 0
    foreach b $bank {
        lassign $b fk var
        # input variance such that the RC's DC level is 2 var / (pi f_k): sigma^2 2 ts = L0
        set si [expr {$unit * sqrt($var / ($pi * $fk * $ts))}]
        # start each section in its stationary state (a held input through the RC):
        # no start-up transient in the record
        set r [expr {exp(-2.0 * $pi * $fk * $ts)}]
        set sx [expr {$si * sqrt((1.0 - $r) / (1.0 + $r))}]
        append t "* section $k: corner [format %.6g $fk] Hz, variance [format %.6g $var] V^2\n"
        append t "I$k 0 b$k trrandom(2 $ts 0 [format %.10g $si] 0)\nR$k b$k 0 1\nC$k b$k 0 [format %.10g [expr {1.0 / (2.0 * $pi * $fk)}]]\n"
        append sum "+v(b$k)"
        append ic " v(b$k)=[format %.10g [expr {$sx * [loop::Gauss]}]]"
        incr k
    }
    set h [format %.10g [expr {0.5 / $unit}]]
    append t "Bp np 0 V=$h*($sum)\nBn nn 0 V=-$h*($sum)\nEd d 0 np nn 1\n"
    append t ".ic$ic\n"
    # gear: a section whose corner lies above 1/TS is stiff at the steps the breakpoints
    # force (down to TS/10), and the trapezoidal rule would ring on it. The truncation
    # error control is off (trtol): every source is constant between breakpoints a step
    # apart, ngspice's cut after each breakpoint already gives 4-5 points a step, and the
    # error control would add a dozen more after each jump for the fast sections. Seen:
    # the same draws with the control on at reltol 1e-4 (6-12x the points) give the same
    # samples within 1-2 % rms and the same spectrum within 0.01 dB in the bands a
    # record serves (the gap grows only near the low record's Nyquist, 0.06 dB at 1 kHz)
    append t ".options method=gear trtol=1e9\n.save v(d)\n"
    append t ".tran $ts [format %.10g [expr {$nsteps * $ts}]] 0 $ts uic\n"
    append t ".control
setseed $seed
run
let npts = length(time)
echo \"points \$&npts\" > info.txt
linearize v(d)
wrdata rec.txt v(d)
.endc
.end
"
    return $t
}

# Runs the decks side by side (one tclsh each, ilma::spice's checks); {name seconds}.
proc nchk::run_decks {jobs} {
    variable lib
    set chans {}
    foreach {name dir deck} $jobs {
        set script "lappend auto_path [list $lib]; package require ilma
set t0 \[clock milliseconds\]
if {\[catch {ilma::spice [list $dir] [list $deck]} m\]} { puts stderr \$m; exit 1 }
puts \[expr {(\[clock milliseconds\] - \$t0) / 1000.0}\]"
        lappend chans $name [open |[list tclsh << $script] r]
    }
    set out {}; set errs {}
    foreach {name ch} $chans {
        set txt [read $ch]
        if {[catch {close $ch} m]} { lappend errs "record $name: $m" } else { lappend out $name [string trim $txt] }
    }
    if {[llength $errs]} { error [join $errs \n] }
    return $out
}

# Whether record r (ts, n steps) resolves the band around f: below its Nyquist, with
# room for min_bin bins in segments of at most n / min_segs samples, and its sampling
# moving the bench's expected spectrum by no more than bias_max there. "" when not,
# else 1 / (record time x band width), the estimate's variance up to a constant.
proc nchk::resolves {f r w2 bank} {
    variable min_bin; variable min_segs; variable bias_max
    set ts [dict get $r ts]; set n [dict get $r n]
    set g [band_grid $f]
    if {[lindex $g end] >= 0.5 / $ts} { return "" }
    if {[lindex $g 0] * $n * $ts / $min_segs < $min_bin} { return "" }
    set ed [mean [lmap x $g {bench_psd $w2 $bank $ts $x}]]
    set ec [mean [lmap x $g {bench_psd $w2 $bank 0 $x}]]
    if {abs([db $ed $ec]) > $bias_max} { return "" }
    expr {1.0 / ($n * $ts * ([lindex $g end] - [lindex $g 0]))}
}

proc nchk::main {argv} {
    variable records; variable band; variable bias_max; variable min_bin; variable min_segs
    variable bank_above; variable tol_db; variable pi; variable unit
    set t0 [clock milliseconds]
    set o [args $argv]
    ilma::kit
    set corner [dict get $o corner]
    set sp [spectrum [dict get $o spectrum]]
    set fig [ilma::results [dict get $o figures]]
    foreach k {vn_white vn_1k} {
        if {![dict exists $fig $k] || ![string is double -strict [dict get $fig $k]] || [dict get $fig $k] <= 0} {
            error "[dict get $o figures]: no positive $k"
        }
    }
    set vw [dict get $fig vn_white]; set v1k [dict get $fig vn_1k]
    set kf [expr {max(0.0, $v1k * $v1k - $vw * $vw) * 1e3}]
    set m1 [list [expr {$vw * $vw}] $kf 1.0]
    lassign [fit_alpha $sp $vw] alpha ka
    set ma [list [expr {$vw * $vw}] $ka $alpha]
    set mdl [expr {[dict get $o model] eq "alpha" ? $ma : $m1}]
    set freqs [dict get $o freqs]
    set fmax [lindex $freqs end]
    set ftop [expr {pow(10.0, ceil(2.0 * log10($fmax * pow(10.0, $bank_above))) / 2.0)}]
    set bank [bank $mdl $ftop]
    set w2 [expr {[lindex $mdl 0] * [dict get $o white] ** 2}]

    # records: rate, count; each frequency to the record that resolves it with the
    # smallest scatter (about 1 / sqrt(record time x band width) for a given band)
    set rec [dict create]
    foreach {name ts lg off} $records {
        if {[dict get $o n] ne ""} { set lg [dict get $o n] }
        dict set rec $name [dict create ts $ts n [expr {1 << $lg}] seed [expr {[dict get $o seed] + $off}] freqs {}]
    }
    set assign [dict create]
    foreach f $freqs {
        set best ""; set bestq inf
        dict for {name r} $rec {
            set q [resolves $f $r $w2 $bank]
            if {$q ne "" && $q < $bestq} { set best $name; set bestq $q }
        }
        if {$best eq ""} { error "no record resolves $f Hz (records: [join [dict keys $rec] {, }]; -n [dict get $o n])" }
        dict set assign $f $best
        dict set rec $best freqs [concat [dict get $rec $best freqs] [list $f]]
    }
    # the segment length per record: the lowest band's edge min_bin bins up, that band
    # being its own lowest frequency's or, for the cross-check, the next lower one it
    # resolves though another record serves it
    set jobs {}
    set tag [regsub {^nchk_} [file tail [dict get $o out]] {}]
    set tag [regsub -all {[^A-Za-z0-9_.-]} $tag _]
    set suffix [expr {[dict get $o model] eq "alpha" ? "_alpha" : ""}]
    loop::Seed [dict get $o seed]
    dict for {name r} $rec {
        if {![llength [dict get $r freqs]]} { dict unset rec $name; continue }
        set ts [dict get $r ts]; set n [dict get $r n]
        set fmin [tcl::mathfunc::min {*}[dict get $r freqs]]
        foreach f $freqs {
            if {$f < $fmin && [resolves $f $r $w2 $bank] ne ""} { set lower $f }
        }
        if {[info exists lower]} { set fmin $lower; unset lower }
        set flo [expr {$fmin * pow(10.0, -$band)}]
        set nseg 8
        while {$nseg * $ts * $flo < $min_bin && $nseg * $min_segs < $n} { set nseg [expr {$nseg * 2}] }
        dict set rec $name nseg $nseg
        set dir [ilma::rundir nchk_${tag}_${corner}${suffix}_$name]
        dict set rec $name dir $dir
        ilma::write [file join $dir noise.cir] [deck $name $ts $n [dict get $r seed] $w2 $bank]
        lappend jobs $name $dir noise.cir
    }
    set secs [run_decks $jobs]
    dict for {name r} $rec {
        set dir [dict get $r dir]
        set info [ilma::results [file join $dir info.txt]]
        dict set rec $name points [expr {int([dict get $info points])}]
        dict set rec $name seconds [dict get $secs $name]
        set ts [dict get $r ts]
        set txt [exec python3 [ilma::root loop psd.py] [file join $dir rec.txt] --fs [expr {1.0 / $ts}] --nseg [dict get $r nseg] --column 1]
        ilma::write [file join $dir psd.txt] $txt
        file delete [file join $dir rec.txt]
        set psd {}
        foreach l [split [string trim $txt] \n] { lappend psd $l }
        dict set rec $name psd $psd
    }

    # per frequency: band means over the bins of the record that serves it (and of the
    # other record where it resolves the band too: the cross-check)
    set res [dict create]
    set devs_tran {}
    foreach f $freqs {
        set name [dict get $assign $f]
        set r [dict get $rec $name]
        set e [Band $f $r $sp $m1 $ma $mdl $w2 $bank]
        dict set res $f [dict merge $e [dict create record $name]]
        lappend devs_tran [dict get $e dev_tran]
        dict for {other ro} $rec {
            if {$other eq $name || [resolves $f $ro $w2 $bank] eq ""} continue
            if {$f * pow(10.0, -$band) * [dict get $ro nseg] * [dict get $ro ts] < $min_bin} continue
            set eo [Band $f $ro $sp $m1 $ma $mdl $w2 $bank]
            dict set res $f alt [list $other [dict get $eo dev_tran] [dict get $eo scatter]]
        }
    }
    # the models against every .noise point of the band (not only the check frequencies)
    set f1 [lindex $freqs 0]
    # (and at the band's two ends, interpolated)
    set pts [list $f1 [at $sp $f1]]
    foreach f [lindex $sp 0] s [lindex $sp 1] {
        if {$f > $f1 && $f < $fmax} { lappend pts $f $s }
    }
    lappend pts $fmax [at $sp $fmax]
    lassign [judge $pts $m1 $ma [dict get $o model] $devs_tran $tol_db] band_dev verdict

    # the record
    set t "# ILMA noise check, corner $corner: transient noise sources (trrandom after setseed)
# against the OTA bench's .noise spectrum. Densities in V/rtHz, each the root of the
# mean density over the Welch bins within 1/6 decade of the frequency (the references
# averaged over the same bins); deviations in dB against .noise; scatter: the
# transient estimate's 1 sigma (dB); bench: the sources' own expected spectrum as
# sampled; bias: bench against the model the sources follow (bank ripple, sampling).
# model: vn_white^2 + kf/f (the behavioural view's); model_alpha: vn_white^2 + k/f^alpha
# (the measured slope). verdict: every transient deviation at the check frequencies and
# the followed model's largest deviation over every .noise point of the band within tol_db.
"
    set L [list corner $corner spectrum [dict get $o spectrum] figures [dict get $o figures] \
        model [dict get $o model] vn_white $vw vn_1k $v1k kf $kf alpha $alpha k_alpha $ka \
        white_scale [dict get $o white] seed [dict get $o seed] band_dec [format %.4f $band] \
        bank_sections [llength $bank] bank_fmin [lindex $bank 0 0] bank_fmax [lindex $bank end 0] tol_db $tol_db]
    dict for {name r} $rec {
        lappend L ts_$name [dict get $r ts] steps_$name [dict get $r n] seed_$name [dict get $r seed] \
            nseg_$name [dict get $r nseg] segments_$name [expr {[dict get $r n] / [dict get $r nseg]}] \
            points_$name [dict get $r points] spice_seconds_$name [dict get $r seconds]
    }
    foreach f $freqs {
        set e [dict get $res $f]
        set k [format %.0f $f]
        foreach q {noise model model_alpha tran bench} { lappend L ${q}_$k [format %.5g [dict get $e $q]] }
        foreach q {dev_tran dev_model dev_alpha scatter bias} { lappend L ${q}_$k [format %.3f [dict get $e $q]] }
        lappend L record_$k [dict get $e record]
        if {[dict exists $e alt]} {
            lassign [dict get $e alt] an ad as
            lappend L alt_record_$k $an alt_dev_tran_$k [format %.3f $ad] alt_scatter_$k [format %.3f $as]
        }
    }
    lassign [maxima $res $freqs $band_dev] mx raw
    lassign $raw wt wat bm bmat ba baat sc
    lappend L {*}$mx seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] \
        verdict $verdict
    # what the behavioural view holds (loop/beh_params.csv), beside the bench's figures
    # the check takes: its white part is the sampled one (the bench's floor folded by the
    # loop's clock), which a static .noise cannot show, so it is reported, not checked
    if {[catch {loop::beh_params} bp] || ![dict exists $bp ota_vn_white] || ![dict exists $bp ota_vn_1k]} {
        lappend L beh_params unreadable
    } else {
        set bw [dict get $bp ota_vn_white]; set b1 [dict get $bp ota_vn_1k]
        set bkf [expr {max(0.0, $b1 * $b1 - $bw * $bw) * 1e3}]
        set kd none
        if {$bkf > 0 && $kf > 0} { set kd [format %.3f [db $bkf $kf]] }
        lappend L beh_vn_white $bw beh_vn_1k $b1 beh_kf $bkf \
            beh_white_vs_bench_db [format %.2f [expr {20.0 * log10($bw / $vw)}]] beh_kf_vs_bench_db $kd
    }
    foreach {k v} $L { append t "$k $v\n" }
    set file [file join [dict get $o out] noise_check_$corner$suffix.txt]
    ilma::write $file $t
    puts [format "noise check %s%s: %s (transient vs .noise %+.2f dB at %s Hz, model %+.2f dB at %s Hz over the band, scatter <= %.2f dB) -> %s" \
        $corner $suffix $verdict $wt $wat [expr {[dict get $o model] eq "alpha" ? $ba : $bm}] \
        [format %.6g [expr {[dict get $o model] eq "alpha" ? $baat : $bmat}]] $sc $file]
}

# One frequency's band means over one record's bins, and the estimate's scatter: for a
# mean of Hann bins over K segments, var/mean^2 = sum_ij c(i-j) E_i E_j / (K (sum E)^2),
# c(0) 1, c(1) 4/9, c(2) 1/36 (the periodic Hann window's bin correlation without
# overlap), E the expected density.
proc nchk::Band {f r sp m1 ma mdl w2 bank} {
    variable band
    set lo [expr {$f * pow(10.0, -$band)}]; set hi [expr {$f * pow(10.0, $band)}]
    set ts [dict get $r ts]
    set P {}; set N {}; set M {}; set A {}; set E {}; set F {}
    foreach l [dict get $r psd] {
        lassign $l fb p
        if {$fb < $lo || $fb > $hi} continue
        lappend P $p
        lappend N [at $sp $fb]
        lappend M [model $m1 $fb]
        lappend A [model $ma $fb]
        lappend E [bench_psd $w2 $bank $ts $fb]
        lappend F [model $mdl $fb]
    }
    if {[llength $P] < 3} { error "$f Hz: fewer than 3 bins in its band" }
    set K [expr {[dict get $r n] / [dict get $r nseg]}]
    set num 0.0
    set n [llength $E]
    for {set i 0} {$i < $n} {incr i} {
        set ei [lindex $E $i]
        set num [expr {$num + $ei * $ei}]
        if {$i + 1 < $n} { set num [expr {$num + 2.0 * 4.0 / 9.0 * $ei * [lindex $E [expr {$i + 1}]]}] }
        if {$i + 2 < $n} { set num [expr {$num + 2.0 / 36.0 * $ei * [lindex $E [expr {$i + 2}]]}] }
    }
    set se [tcl::mathop::+ {*}$E]
    set rel [expr {sqrt($num / ($K * $se * $se))}]
    set p [mean $P]; set nn [mean $N]; set mm [mean $M]; set aa [mean $A]; set ee [mean $E]
    return [dict create noise [expr {sqrt($nn)}] model [expr {sqrt($mm)}] model_alpha [expr {sqrt($aa)}] \
        tran [expr {sqrt($p)}] bench [expr {sqrt($ee)}] \
        dev_tran [db $p $nn] dev_model [db $mm $nn] dev_alpha [db $aa $nn] \
        scatter [expr {10.0 * log10(1.0 + $rel)}] bias [db $ee [mean $F]] bins $n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ilma::main noise_check.tcl { nchk::main $argv }
}
