# The spectral post-processing (loop/spectrum.py) against records whose answers are
# known by construction, its refusals, the time-domain SNDR against the spectral one on
# the reference loop, and the dynamic-range fit (loop/dr.tcl).
#
# Every record is written here, from a fixed seed (Tcl's srand/rand, Box-Muller), into
# build/test/spectrum/; nothing is read from or written to tests/cases.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require ilma
source [file join $here .. loop loop_model.tcl]
source [file join $here .. loop dr.tcl]

set work [ilma::root build test spectrum]
file delete -force $work
file mkdir $work
set py [ilma::root loop spectrum.py]
set pi [expr {acos(-1)}]
set N 65536
set K 103         ;# prime, 2 kHz at 1.28 MHz; harmonics 2..4 in the OSR 64 band, 5 beyond

# ------------------------------------------------------------------ helpers
# one standard normal sample (Box-Muller; the second of each pair is kept)
proc gauss {} {
    global spare
    if {[info exists spare]} { set g $spare; unset spare; return $g }
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    set r [expr {sqrt(-2.0 * log($u1))}]
    set spare [expr {$r * sin(2.0 * $::pi * $u2)}]
    return [expr {$r * cos(2.0 * $::pi * $u2)}]
}

# N samples of a sum of tones {amp bin phase} (bin may be fractional)
proc tones {n tonelist} {
    set ws {}
    foreach t $tonelist { lappend ws [expr {2.0 * $::pi * [lindex $t 1] / $n}] }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v 0.0
        foreach t $tonelist w $ws { set v [expr {$v + [lindex $t 0] * sin($w * $i + [lindex $t 2])}] }
        lappend out $v
    }
    return $out
}
# N samples of white Gaussian noise of standard deviation sigma from seed
proc noise {n sigma seed} {
    global spare
    unset -nocomplain spare
    expr {srand($seed)}
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$sigma * [gauss]}] }
    return $out
}
# the sample-wise sum of scale x list pairs, plus dc
proc mix {dc args} {
    set out {}
    set first [lindex $args 1]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set v $dc
        foreach {c l} $args { set v [expr {$v + $c * [lindex $l $i]}] }
        lappend out $v
    }
    return $out
}
# writes samples to build/test/spectrum/NAME.txt, one a line; returns the file
proc save {name samples} {
    set f [file join $::work $name.txt]
    ilma::write $f "[join [lmap v $samples {format %.12g $v}] \n]\n"
    return $f
}
proc record {name n tonelist {sigma 0.0} {seed 1}} {
    if {$sigma > 0} { return [save $name [mix 0.0 1.0 [tones $n $tonelist] 1.0 [noise $n $sigma $seed]]] }
    return [save $name [tones $n $tonelist]]
}

# Runs spectrum.py; returns a dict: code (exit code), out (its "key value" lines as a
# dict), err (stderr).
proc spectrum {file args} {
    set errf [file join $::work stderr.txt]
    set rc [catch {exec python3 $::py $file {*}$args 2> $errf} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "spectrum.py did not run: $out" }
        set code [lindex $ec 2]
        set out ""
    }
    set d [dict create]
    foreach l [split $out \n] {
        if {[llength $l] == 2} { dict set d {*}$l }
    }
    return [dict create code $code out $d err [ilma::slurp $errf]]
}
# the figures of a run that must succeed
proc figures {file args} {
    set r [spectrum $file {*}$args]
    ilma::expect {[dict get $r code] == 0} "spectrum.py refused the record: [dict get $r err]"
    return [dict get $r out]
}
# a refusal: exit code 1, exactly one line on stderr, matching pattern; returns the line
proc refused {r pattern} {
    set err [string trimright [dict get $r err] \n]
    ilma::expect {[dict get $r code] == 1} "exit code [dict get $r code], not 1 (stderr: $err)"
    ilma::expect {$err ne "" && [string first \n $err] < 0} "not one line on stderr: $err"
    ilma::expect {![string match *Traceback* $err]} "a Python traceback: $err"
    ilma::expect {[string match $pattern $err]} "refused for another reason: $err"
    return $err
}
proc db {x} { expr {10.0 * log10($x)} }

# The gates, each one proc used by the case it judges and by its just-past twin.
proc snr_gate {measured known} { ilma::agree $measured $known 0.2 }   ;# SNR, dB
proc harm_gate {measured known} { ilma::agree $measured $known 0.1 }  ;# THD, hd2, hd3, dBc
proc time_gate {sndr sndr_time} { ilma::agree $sndr $sndr_time 1.0 }  ;# spectral vs time, dB

# ------------------------------------------------------------------ SNR
# A coherent sine in white noise over the whole band (OSR 1), on a DC offset that must
# not count: the noise power is sigma^2 by construction. The estimate is a Hann-weighted
# mean of the noise's square, which scatters by 0.034 dB (1 sigma) at 65536 points, so
# its just-past twins are the same noise scaled 0.3 dB up and down (the gate plus 3
# sigma); the gate's own edge is held with numbers.
set a 0.5
set known_w 40.0
set sigma [expr {sqrt($a * $a / 2.0 / 10 ** ($known_w / 10.0))}]
set sw [tones $N [list [list $a 1031 0.3]]]
set nw [noise $N $sigma 11]
set fw [save white [mix 0.2 1.0 $sw 1.0 $nw]]
set fw_lo [save white_lo [mix 0.2 1.0 $sw [expr {10 ** (0.3 / 20.0)}] $nw]]
set fw_hi [save white_hi [mix 0.2 1.0 $sw [expr {10 ** (-0.3 / 20.0)}] $nw]]
ilma::test "spectrum: SNR of a sine in white noise (OSR 1) within 0.2 dB of the known $known_w dB" {
    set d [figures $fw --n $N --bin 1031 --osr 1]
    set snr_w [dict get $d snr]
    puts "# white noise, OSR 1: snr $snr_w (known $known_w), sndr [dict get $d sndr]"
    ilma::expect {[snr_gate $snr_w $known_w]} "snr $snr_w"
}
ilma::test "spectrum: white noise 0.3 dB louder and 0.3 dB softer fails the SNR gate (just past)" {
    foreach f [list $fw_lo $fw_hi] {
        set s [dict get [figures $f --n $N --bin 1031 --osr 1] snr]
        puts "# white noise scaled: snr $s"
        ilma::expect {![snr_gate $s $known_w]} "[file tail $f]: snr $s passed against $known_w"
    }
}
ilma::test "spectrum: the SNR gate: 0.25 dB off fails (just past), 0.15 dB off passes (just inside)" {
    ilma::expect {![snr_gate [expr {$known_w + 0.25}] $known_w]} "+0.25 dB passed"
    ilma::expect {![snr_gate [expr {$known_w - 0.25}] $known_w]} "-0.25 dB passed"
    ilma::expect {[snr_gate [expr {$known_w + 0.15}] $known_w]} "+0.15 dB failed"
    ilma::expect {[snr_gate [expr {$known_w - 0.15}] $known_w]} "-0.15 dB failed"
}

# Band-limited, OSR 64: the "noise" is a sum of coherent tones 17 bins apart (Hann
# couples bins up to 2 apart, so their powers add) on bins whose lobes stay clear of
# the signal's lobe, DC and the harmonics' bins; the in-band noise power is exactly the
# sum of their a^2/2. A -14 dBc tone beyond the band must not count. Here the answer is
# exact, so the twins are the known value itself 0.25 dB off: the same tones scaled.
set band [expr {$N / (2 * 64)}]
set excl {}
for {set h 2} {$h <= 9} {incr h} { lappend excl [expr {$h * $K}] }
expr {srand(5)}
set raw {}
for {set j 13} {$j + 1 <= $band} {incr j 17} {
    set ok [expr {abs($j - $K) >= 4 && $j >= 4}]
    foreach e $excl { if {abs($j - $e) < 3} { set ok 0 } }
    if {$ok} { lappend raw [list [expr {0.5 + 0.5 * rand()}] $j [expr {2.0 * $pi * rand()}]] }
}
set known_b 60.0
set pn 0.0
foreach t $raw { set pn [expr {$pn + [lindex $t 0] ** 2 / 2.0}] }
set scale [expr {sqrt($a * $a / 2.0 / 10 ** ($known_b / 10.0) / $pn)}]
set nt {}
foreach t $raw { lappend nt [list [expr {[lindex $t 0] * $scale}] [lindex $t 1] [lindex $t 2]] }
set sb [tones $N [list [list $a $K 0.0] [list 0.1 700 1.1]]]
set nb [tones $N $nt]
set fb [save bandtones [mix 0.0 1.0 $sb 1.0 $nb]]
set fb_lo [save band_lo [mix 0.0 1.0 $sb [expr {10 ** (0.25 / 20.0)}] $nb]]
set fb_hi [save band_hi [mix 0.0 1.0 $sb [expr {10 ** (-0.25 / 20.0)}] $nb]]
ilma::test "spectrum: SNR at OSR 64 with [llength $raw] in-band tones of known power within 0.2 dB of $known_b dB" {
    set d [figures $fb --n $N --bin $K --osr 64]
    set snr_b [dict get $d snr]
    puts "# in-band tones, OSR 64: snr $snr_b sndr [dict get $d sndr] (known $known_b), band_bins [dict get $d band_bins]"
    ilma::expect {[dict get $d band_bins] == $band} "band_bins [dict get $d band_bins]"
    ilma::expect {[snr_gate $snr_b $known_b]} "snr $snr_b"
    ilma::expect {[snr_gate [dict get $d sndr] $known_b]} "sndr [dict get $d sndr]: no harmonics, so it is the SNR"
}
ilma::test "spectrum: in-band tones 0.25 dB louder and 0.25 dB softer fail the SNR gate (just past)" {
    foreach f [list $fb_lo $fb_hi] {
        set s [dict get [figures $f --n $N --bin $K --osr 64] snr]
        puts "# in-band tones scaled: snr $s"
        ilma::expect {![snr_gate $s $known_b]} "[file tail $f]: snr $s passed against $known_b"
    }
}

# ------------------------------------------------------------------ harmonics
# hd2 -80 dBc and hd3 -70 dBc planted on a sine at -6 dBFS with white noise 100 dB down.
set hd2 -80.0; set hd3 -70.0
set thd_known [db [expr {10 ** ($hd2 / 10.0) + 10 ** ($hd3 / 10.0)}]]
set fh [record harm $N [list [list $a $K 0.4] \
    [list [expr {$a * 10 ** ($hd2 / 20.0)}] [expr {2 * $K}] 1.0] \
    [list [expr {$a * 10 ** ($hd3 / 20.0)}] [expr {3 * $K}] 2.0]] \
    [expr {sqrt($a * $a / 2.0 * 1e-10)}] 7]
ilma::test "spectrum: THD, hd2, hd3 within 0.1 dB of the planted values" {
    set dh [figures $fh --n $N --bin $K --osr 64]
    puts "# harmonics: thd [dict get $dh thd] (planted [format %.3f $thd_known]) hd2 [dict get $dh hd2] hd3 [dict get $dh hd3] snr [dict get $dh snr] sndr [dict get $dh sndr]"
    ilma::expect {[harm_gate [dict get $dh hd2] $hd2]} "hd2 [dict get $dh hd2]"
    ilma::expect {[harm_gate [dict get $dh hd3] $hd3]} "hd3 [dict get $dh hd3]"
    ilma::expect {[harm_gate [dict get $dh thd] $thd_known]} "thd [dict get $dh thd]"
}
ilma::test "spectrum: harmonics read with their sense (dBc below the tone), apart from the SNR; the 0.1 dB gate just past" {
    # a min-for-max mix-up would read +70, or put the harmonic into the SNR
    ilma::expect {[dict get $dh hd3] < 0 && [dict get $dh thd] < 0} "positive dBc: [dict get $dh hd3], [dict get $dh thd]"
    ilma::expect {[dict get $dh hd3] > [dict get $dh hd2]} "hd3 [dict get $dh hd3] not above hd2 [dict get $dh hd2]"
    ilma::expect {[dict get $dh snr] > 95} "snr [dict get $dh snr]: the harmonics went into the noise"
    ilma::expect {[harm_gate [dict get $dh sndr] [expr {-$thd_known}]]} "sndr [dict get $dh sndr] is not -THD"
    ilma::expect {![harm_gate [dict get $dh hd3] [expr {$hd3 + 0.15}]]} "hd3 vs -69.85 passed"
}

# ------------------------------------------------------------------ off-bin and refusals
foreach {off verdict} {0.5 refused 0.02 refused 0.011 refused -0.011 refused 0.009 accepted 0.005 accepted} {
    set f [record off$off $N [list [list $a [expr {$K + $off}] 0.2]]]
    ilma::test "spectrum: a tone $off bin off bin $K is $verdict (OFFBIN_LIMIT 0.01)" {
        set r [spectrum $f --n $N --bin $K --osr 64]
        if {$verdict eq "refused"} {
            set line [refused $r "*bin off bin $K*"]
            ilma::expect {[regexp {tone is ([-+0-9.]+) bin off} $line -> got] && abs($got - $off) < 1e-3} "the offset named is not $off: $line"
        } else {
            ilma::expect {[dict get $r code] == 0} "refused: [dict get $r err]"
            set got [dict get $r out offbin]
            ilma::expect {abs($got - $off) < 1e-4} "offbin $got, not $off"
            ilma::expect {[dict get $r out tone_found] == 1} "tone_found [dict get $r out tone_found]"
        }
    }
}
# Weak tones. One 10 dB above the noise per bin is not judged, even 0.5 bin off. One
# 23 dB above is judged, but noise moves its offset estimate by ~0.047 bin (1 sigma), so
# a coherent one reads more than 0.01 off four times in five and must not be refused for
# it (four records, so that the case holds whatever one draw does), while 0.5 bin off
# still is.
set sigma_w 0.1
set floor_bin [expr {2.0 * $sigma_w ** 2 / $N}]
set a10 [expr {sqrt(3.0 * $floor_bin * 10 ** 1.0 / 0.7205)}]     ;# Hann loses 1.42 dB at 0.5 bin
set a23 [expr {sqrt(3.0 * $floor_bin * 10 ** 2.3)}]
set fweak [record weak_off $N [list [list $a10 [expr {$K + 0.5}] 0.0]] $sigma_w 21]
set fmid {}
foreach seed {22 23 24 25} { lappend fmid [record mid_on$seed $N [list [list $a23 $K 0.0]] $sigma_w $seed] }
set fmidoff [record mid_off $N [list [list [expr {$a23 / sqrt(0.7205)}] [expr {$K + 0.5}] 0.0]] $sigma_w 26]
ilma::test "spectrum: a tone 10 dB above the noise per bin, 0.5 bin off: tone_found 0, not refused" {
    set r [spectrum $fweak --n $N --bin $K --osr 64]
    ilma::expect {[dict get $r code] == 0} "refused: [dict get $r err]"
    ilma::expect {[dict get $r out tone_found] == 0} "tone_found [dict get $r out tone_found]"
}
ilma::test "spectrum: coherent tones 23 dB above the noise per bin: tone_found 1, their noisy offset estimates not refused" {
    set offs {}
    foreach f $fmid {
        set r [spectrum $f --n $N --bin $K --osr 64]
        ilma::expect {[dict get $r code] == 0} "[file tail $f] refused: [dict get $r err]"
        ilma::expect {[dict get $r out tone_found] == 1} "[file tail $f]: tone_found [dict get $r out tone_found]"
        lappend offs [format %+.4f [dict get $r out offbin]]
    }
    puts "# tones 23 dB above the floor per bin: offbin $offs"
    set past 0
    foreach o $offs { if {abs($o) > 0.01} { incr past } }
    ilma::expect {$past > 0} "no estimate beyond 0.01 bin ($offs): the case does not reach the noise allowance"
}
ilma::test "spectrum: a tone 23 dB above the noise per bin, 0.5 bin off, is refused" {
    refused [spectrum $fmidoff --n $N --bin $K --osr 64] "*bin off bin $K*"
}
ilma::test "spectrum: a strong tone on another bin than --bin is refused (wrong bin)" {
    set f [record wrongbin $N [list [list $a 107 0.0]]]
    refused [spectrum $f --n $N --bin $K --osr 64] "*not on bin $K*"
}
ilma::test "spectrum: a non-prime --bin is refused" {
    refused [spectrum $fh --n $N --bin 105 --osr 64] "*105 is not a prime*"
}
# the band at OSR 64 is bins 0..512 and the tone's lobe +-2 must lie in 3..512: the
# primes just inside are 7 and 509, just past 5 and 521
ilma::test "spectrum: a --bin outside the band is refused (5 and 521, just past each edge)" {
    refused [spectrum $fh --n $N --bin 521 --osr 64] "*bin 521 is not inside the band*"
    refused [spectrum $fh --n $N --bin 5 --osr 64] "*bin 5 is not inside the band*"
}
ilma::test "spectrum: tones on bins 7 and 509 (just inside each edge) are measured" {
    foreach kk {7 509} {
        set f [record edge$kk $N [list [list $a $kk 0.0]] 1e-5 [expr {40 + $kk}]]
        set d [figures $f --n $N --bin $kk --osr 64]
        ilma::expect {abs([dict get $d amp] - $a) < 1e-4} "bin $kk: amp [dict get $d amp]"
    }
}
ilma::test "spectrum: a damaged record names FILE:LINE: in one line" {
    set lines [split [string trimright [ilma::slurp $fh] \n] \n]
    lset lines 1233 "0.1x"
    set f [ilma::write [file join $work damaged.txt] "[join $lines \n]\n"]
    refused [spectrum $f --n $N --bin $K --osr 64] "*$f:1234: *"
}

# ------------------------------------------------------------------ full scale
set fa [record half $N [list [list 0.5 $K 0.9]]]
ilma::test "spectrum: a sine of amplitude 0.5 with --fs-amp 1 is -6.02 dBFS, amp 0.5" {
    set d [figures $fa --n $N --bin $K --osr 64 --fs-amp 1]
    puts "# amplitude 0.5: sig_dbfs [dict get $d sig_dbfs] amp [dict get $d amp]"
    ilma::expect {abs([dict get $d sig_dbfs] - 20.0 * log10(0.5)) <= 0.01} "sig_dbfs [dict get $d sig_dbfs]"
    ilma::expect {abs([dict get $d amp] - 0.5) <= 1e-5} "amp [dict get $d amp]"
    set d2 [figures $fa --n $N --bin $K --osr 64 --fs-amp 2]
    ilma::expect {abs([dict get $d2 sig_dbfs] - 20.0 * log10(0.25)) <= 0.01} "--fs-amp 2: sig_dbfs [dict get $d2 sig_dbfs]"
}

# ------------------------------------------------------------------ the reference loop
# Ideal parameters: the resonator's 0.25 x 0.0032 = 0.0008 = (pi / (64 sqrt 3))^2 puts the
# noise zeros at the optimum spread for OSR 64.
set ref [loop::ideal {vref 1.0 cs1 0.1 ci1 1.0 cg 0.0032 cs2 0.25 cd2 0.05 ci2 1.0}]
proc bits {name n amp_dbfs bin} {
    set r [loop::run $::ref [expr {$n + 1000}] [list amp [expr {10 ** ($amp_dbfs / 20.0)}] bin $bin n $n]]
    set f [file join $::work $name.txt]
    ilma::write $f "[join [dict get $r v] \n]\n"
    return $f
}
foreach lvl {-6 -20} {
    set f [bits loop$lvl $N $lvl $K]
    ilma::test "spectrum: the time-domain SNDR agrees with the spectral one within 1 dB, reference loop at $lvl dBFS" {
        set d [figures $f --n $N --bin $K --osr 64 --skip 1000 --time]
        puts "# reference loop $lvl dBFS: sndr [dict get $d sndr] sndr_time [dict get $d sndr_time] sig_dbfs [dict get $d sig_dbfs]"
        ilma::expect {abs([dict get $d sig_dbfs] - $lvl) < 0.1} "sig_dbfs [dict get $d sig_dbfs]"
        ilma::expect {[time_gate [dict get $d sndr] [dict get $d sndr_time]]} "sndr [dict get $d sndr], sndr_time [dict get $d sndr_time]"
    }
}
ilma::test "spectrum: the 1 dB time/spectral gate fails just past (1.05 dB) and passes just inside (0.95 dB)" {
    ilma::expect {![time_gate 70.0 71.05]} "70.0 vs 71.05 passed"
    ilma::expect {![time_gate 71.05 70.0]} "71.05 vs 70.0 passed"
    ilma::expect {[time_gate 70.0 70.95]} "70.0 vs 70.95 failed"
}

# ------------------------------------------------------------------ dynamic range
ilma::test "dr: points on an exact slope-1 line give DR exactly, whatever lies outside the fit" {
    # -10/-20 dBFS (within 20 dB of the peak at -3) and -80 (SNDR under 6 dB) are off the
    # line, and -90 sits below that, in an idle pattern's higher SNDR: none may count
    set pairs {{-90 7.5} {-80 3.0} {-70 10.0} {-60 20.0} {-50 30.0} {-40 40.0} {-30 50.0}
        {-20 57.0} {-10 66.0} {-6 71.0} {-3 73.0} {-1 65.0}}
    set dr [loop::dr $pairs]
    ilma::expect {abs($dr - 80.0) < 1e-9} "DR $dr, not 80"
    # order of the pairs does not matter
    ilma::expect {abs([loop::dr [lreverse $pairs]] - 80.0) < 1e-9} "reversed pairs: [loop::dr [lreverse $pairs]]"
}
ilma::test "dr: a slope-1 line with 0.5 dB Gaussian scatter gives DR within 0.3 dB" {
    unset -nocomplain spare
    expr {srand(31)}
    set pairs {}
    for {set x -75.0} {$x <= -25.0} {set x [expr {$x + 2.5}]} {
        lappend pairs [list $x [expr {$x + 78.0 + 0.5 * [gauss]}]]
    }
    lappend pairs {-5 72.0} {-2 70.0}
    set dr [loop::dr $pairs]
    puts "# noisy line: DR [format %.3f $dr] (line 78)"
    ilma::expect {abs($dr - 78.0) <= 0.3} "DR $dr"
}
ilma::test "dr: fewer than 3 qualifying points is an error naming the rule; exactly 3 is a DR" {
    set rc [catch {loop::dr {{-60 5.0} {-40 40.0} {-30 50.0} {-10 70.0} {-3 73.0}}} msg]
    ilma::expect {$rc == 1} "accepted: $msg"
    ilma::expect {[string match "loop::dr: 2 of 5 points qualify*needs 3*" $msg]} "another error: $msg"
    ilma::expect {abs([loop::dr {{-60 20.0} {-40 40.0} {-30 50.0} {-10 70.0} {-3 73.0}}] - 80.0) < 1e-9} "3 points"
    ilma::expect {[catch {loop::dr {{-60 x} {-40 40.0}}} msg] && [string match "*is not a number*" $msg]} "a non-number: $msg"
}
# The reference loop swept from -90 to -1 dBFS, 16384 points each: an ideal single-bit
# second-order loop with spread zeros crosses 0 dB SNDR about 82 dB below full scale.
set Ns 16384
set Ks 31
ilma::test "dr: the reference loop's DR from a sweep lies in 78..86 dB" {
    set pairs {}
    foreach lvl {-90 -80 -70 -60 -50 -40 -30 -20 -10 -6 -3 -1} {
        set d [figures [bits sweep$lvl $Ns $lvl $Ks] --n $Ns --bin $Ks --osr 64 --skip 1000]
        lappend pairs [list $lvl [format %.2f [dict get $d sndr]]]
    }
    set dr [loop::dr $pairs]
    puts "# reference loop sweep: DR [format %.2f $dr] from $pairs"
    ilma::expect {$dr >= 78.0 && $dr <= 86.0} "DR $dr"
}
