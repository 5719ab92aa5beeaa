# Noise samples for the loop, one value per clock cycle, from a seeded generator, so that
# the behavioural view (through XSPICE filesource files) and the reference loop
# (loop::run's noise dict) see the very same sequence. ngspice's own transient noise
# cannot be seeded here, and Verilog-A noise functions are zero in a transient.
#
# Keys as loop::run names them (differential volts, held for a whole cycle):
#   s1  kT/C of the first integrator's sampling, input-referred: each side samples kT/Cs1
#       in phi1 and again in phi2, so 4 k T / cs1 differential a cycle
#   o1  OTA1's input-referred noise, o2 OTA2's: a white part of density ota_vn_white
#       (variance ota_vn_white^2 fs/2 for a value held a cycle: the same density up to
#       fs/2) and a 1/f part (below)
# The 1/f part: S(f) = kf / f with kf = (ota_vn_1k^2 - ota_vn_white^2) x 1 kHz, the
# density ota_vn_1k holds at 1 kHz less its white share. A sum of first-order
# autoregressive processes (discrete Lorentzians) with corners f_k spaced evenly in
# log f from 1 Hz to fs/2, two a decade, each of variance kf ln(f_{k+1}/f_k), makes it:
# for corners dense in ln f, sum_k (2 Delta kf / (pi f_k)) / (1 + (f/f_k)^2) -> kf / f.
# The sum follows kf/f within a fraction of a dB between a few corner spacings inside
# both ends; below 1 Hz it is flat and near fs/2 the discrete processes fold.
# tests/test_beh.tcl holds the bank's own spectrum and a generated record's Welch
# spectrum against kf/f (level and slope).
namespace eval loop {
    variable kboltz 1.380649e-23
    variable flicker_fmin 1.0
    variable flicker_per_decade 2
    variable spare {}
}

# The generator's inputs from the two files (scale multiplies every sample). The
# behavioural view is the typical loop: kT/C at the typical corner's temperature of
# spec/spec.tcl (the loop's budget takes the hottest, loop_sizes.csv temp_noise).
proc loop::noise_params {sizes beh {scale 1.0}} {
    return [dict create \
        cs1 [loop::get $sizes cs1 loop_sizes.csv] \
        temp [expr {[dict get [ilma::spec::corner tt] temp] + 273.15}] \
        fs [expr {1.0 / [loop::get $sizes t_period loop_sizes.csv]}] \
        vn_white [loop::get $beh ota_vn_white beh_params.csv] \
        vn_1k [loop::get $beh ota_vn_1k beh_params.csv] \
        scale $scale]
}

# The 1/f bank for density kf/f at rate fs: a list of {fk rho sx} (corner, AR pole,
# standard deviation of the process).
proc loop::flicker_bank {fs kf} {
    variable flicker_fmin; variable flicker_per_decade
    if {$kf <= 0} { return {} }
    set top [expr {$fs / 2.0}]
    set m [expr {max(2, int(ceil($flicker_per_decade * log10($top / $flicker_fmin))) + 1)}]
    set r [expr {pow($top / $flicker_fmin, 1.0 / ($m - 1))}]
    set delta [expr {log($r)}]
    set bank {}
    for {set k 0} {$k < $m} {incr k} {
        set fk [expr {$flicker_fmin * pow($r, $k)}]
        lappend bank [list $fk [expr {exp(-2.0 * acos(-1) * $fk / $fs)}] [expr {sqrt($delta * $kf)}]]
    }
    return $bank
}

# The bank's one-sided spectrum at f (V^2/Hz): sum of AR(1) spectra
#   (2/fs) sw^2 / (1 - 2 rho cos(2 pi f/fs) + rho^2),  sw^2 = sx^2 (1 - rho^2)
proc loop::flicker_psd {bank fs f} {
    set s 0.0
    set c [expr {cos(2.0 * acos(-1) * $f / $fs)}]
    foreach b $bank {
        lassign $b fk rho sx
        set s [expr {$s + 2.0 / $fs * $sx * $sx * (1.0 - $rho * $rho) / (1.0 - 2.0 * $rho * $c + $rho * $rho)}]
    }
    return $s
}

# kf of the two files' OTA noise (V^2): the 1/f density times f
proc loop::flicker_kf {params} {
    set w [dict get $params vn_white]; set k [dict get $params vn_1k]
    expr {max(0.0, $k * $k - $w * $w) * 1e3}
}

# A standard normal draw (Box-Muller, both values used) from Tcl's seeded rand().
proc loop::Gauss {} {
    variable spare
    if {$spare ne ""} { set z $spare; set spare ""; return $z }
    set u1 [expr {rand()}]
    set u2 [expr {rand()}]
    set r [expr {sqrt(-2.0 * log($u1))}]
    set spare [expr {$r * sin(2.0 * acos(-1) * $u2)}]
    return [expr {$r * cos(2.0 * acos(-1) * $u2)}]
}

proc loop::Seed {seed} {
    variable spare
    if {![string is integer -strict $seed] || $seed < 0} { error "noise seed \"$seed\" is not a whole number of 0 or more" }
    # srand takes 32-bit seeds; a seed of 0 would be Tcl's own clock-based one
    expr {srand(($seed % 2147483646) + 1)}
    set spare ""
}

# One OTA's input-referred noise: n samples, white plus the 1/f bank, each process
# started in its stationary state (no start-up transient).
proc loop::Ota_noise {n params} {
    set fs [dict get $params fs]
    set sc [dict get $params scale]
    set sw [expr {$sc * [dict get $params vn_white] * sqrt($fs / 2.0)}]
    set bank [flicker_bank $fs [flicker_kf $params]]
    set st {}; set rho {}; set inn {}
    foreach b $bank {
        lassign $b fk r sx
        lappend st [expr {$sc * $sx * [Gauss]}]
        lappend rho $r
        lappend inn [expr {$sc * $sx * sqrt(1.0 - $r * $r)}]
    }
    set out {}
    set m [llength $bank]
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$sw * [Gauss]}]
        for {set k 0} {$k < $m} {incr k} {
            set x [expr {[lindex $rho $k] * [lindex $st $k] + [lindex $inn $k] * [Gauss]}]
            lset st $k $x
            set v [expr {$v + $x}]
        }
        lappend out $v
    }
    return $out
}

# The dict loop::run takes: s1 o1 o2, each n samples (differential V), from seed.
# The draws come in a fixed order (s1, then o1, then o2), so a seed gives the same
# sequences on every machine and in every process.
proc loop::noise_samples {seed n params} {
    variable kboltz
    foreach k {cs1 temp fs vn_white vn_1k} {
        if {![dict exists $params $k]} { error "loop::noise_samples: no $k in the parameters (loop::noise_params gives them)" }
    }
    if {![string is integer -strict $n] || $n < 1} { error "loop::noise_samples: $n is not a count of samples" }
    set sc [expr {[dict exists $params scale] ? [dict get $params scale] : 1.0}]
    dict set params scale $sc
    Seed $seed
    set sig [expr {$sc * sqrt(4.0 * $kboltz * [dict get $params temp] / [dict get $params cs1])}]
    set s1 {}
    for {set i 0} {$i < $n} {incr i} { lappend s1 [expr {$sig * [Gauss]}] }
    set o1 [Ota_noise $n $params]
    set o2 [Ota_noise $n $params]
    return [dict create s1 $s1 o1 $o1 o2 $o2]
}

# The filesource files for the behavioural deck: nz_s1.txt, nz_o1.txt, nz_o2.txt in dir,
# "time v v" a line, one line a cycle at its start i T (amplstep holds the value until
# the next line). Each value is written twice: the model cards give the two sides their
# halves. noise "" writes zeros.
proc loop::noise_write {dir noise T n} {
    set files {}
    foreach k {s1 o1 o2} {
        set t ""
        if {$noise eq ""} {
            append t "0 0 0\n[expr {($n + 1) * $T}] 0 0\n"
        } else {
            set i 0
            foreach v [dict get $noise $k] {
                if {$i >= $n} break
                set s [format %.17g $v]
                append t "[format %.17g [expr {$i * $T}]] $s $s\n"
                incr i
            }
            append t "[format %.17g [expr {$n * $T}]] $s $s\n"
        }
        lappend files [ilma::write [file join $dir nz_$k.txt] $t]
    }
    return $files
}

# The samples a run used, "s1 o1 o2" a line, exactly (17 digits), and back.
proc loop::noise_save {file noise} {
    set t ""
    foreach a [dict get $noise s1] b [dict get $noise o1] c [dict get $noise o2] {
        append t "[format %.17g $a] [format %.17g $b] [format %.17g $c]\n"
    }
    ilma::write $file $t
}
proc loop::noise_read {file} {
    set s1 {}; set o1 {}; set o2 {}
    foreach l [split [string trim [ilma::slurp $file]] \n] {
        lassign $l a b c
        lappend s1 $a; lappend o1 $b; lappend o2 $c
    }
    return [dict create s1 $s1 o1 $o1 o2 $o2]
}

# --- spectra for the checks ---------------------------------------------------------------

# Welch's estimate of the one-sided spectrum (V^2/Hz) of samples x at rate fs: periodic
# Hann windows of nseg samples, no overlap, periodograms averaged (loop/psd.py, numpy's
# FFT). A list of {f P}.
proc loop::psd_welch {x fs nseg} {
    set f [ilma::root build loop psd_[pid].txt]
    ilma::write $f "[join $x \n]\n"
    set out [exec python3 [ilma::root loop psd.py] $f --fs $fs --nseg $nseg]
    file delete $f
    set r {}
    foreach l [split [string trim $out] \n] { lappend r $l }
    return $r
}

# Least-squares slope of 10 log10 P against log10 f over f1..f2, in dB a decade, and the
# fit's level at f0: {slope level_db}.
proc loop::psd_fit {psd f1 f2 f0} {
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set m 0
    foreach p $psd {
        lassign $p f v
        if {$f < $f1 || $f > $f2 || $v <= 0} continue
        set x [expr {log10($f)}]; set y [expr {10.0 * log10($v)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        incr m
    }
    if {$m < 3} { error "loop::psd_fit: fewer than 3 points between $f1 and $f2 Hz" }
    set b [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $m}]
    return [list $b [expr {$a + $b * log10($f0)}]]
}
