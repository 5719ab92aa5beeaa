# The behavioural view's numbers in one place: what its deck is given (loop::beh_values),
# the reference loop's parameters for the same files (loop::beh_tcl_params), the
# stimulus both see (loop::beh_stimulus), the compiled Verilog-A (loop::beh_osdi), the
# readers of a run's files and the agreement gates (loop::agree_states, loop::agree_sndr).
# loop/beh_run.tcl and tests/test_beh.tcl both source this file, so the two models always
# get the same numbers from loop_sizes.csv and beh_params.csv.
source [file join [file dirname [file normalize [info script]]] loop_files.tcl]
source [file join [file dirname [file normalize [info script]]] beh_noise.tcl]

namespace eval loop {
    # The deck's time step limit, as a count per clock period: ngspice never steps past
    # T/16, whatever its truncation estimate says between edges.
    variable beh_steps 16
    # The transistor view's transient (loop/beh_run.tcl -view sch): gear with no step
    # limit but the truncation error's (set nostepsizelimit in the control script).
    # records: the long records' settings, absolute tolerances of currents and charges
    # at 1 nA and 1 fC (a tenth of a per cent of what an integrator moves a cycle), which
    # halve the Newton iterations; states: the agreement records' (64 cycles), ngspice's
    # defaults. Against reltol 1e-6 over 64 cycles at -5 dBFS (make loop-bench), the
    # states keep the same bits and stay within 0.2 mV (x1) and 1.0 mV (x2) with the
    # records' settings, 0.03 and 0.5 mV with the defaults: far inside the agreement's
    # 5 mV
    variable sch_settings [dict create \
        records ".options method=gear interp abstol=1e-9 chgtol=1e-12" \
        states ".options method=gear interp"]
    # The bench clock's edge time as a fraction of t_early: well inside the shortest gap
    # between two phase edges, so the phases' timing is the ramps', not the clock's.
    variable beh_clk_edge 0.2
}

# The behavioural view's element values from the two files: every number its schematic
# names ({beh_*}) that is not a row of them.
#   cout  = ota_cout of beh_params.csv: the OTA's own output capacitance (the loop's
#           deck needs one, see dsm_ota.va), from the slew bench's operating point
#   gm    = 2 pi ota_ugf (ota_cl + cout) : the transconductance whose unity-gain
#           frequency into the bench load ota_cl is ota_ugf (dsm_ota: d vod/dt = gm vid /
#           C per side, C = ota_cl + its own cout, as the transistor bench sees it)
#   imax  = ota_sr (ota_cl + cout) / 2   : each output's current limit; the differential
#           slew rate into ota_cl + cout is then ota_sr
#   vsw   = ota_swing / 2       : each output's limit around vcm (differential +-ota_swing)
#   iref  = iref of loop_sizes.csv if it has one, else the OTA's reference current iref
#           (ota/ota_params.csv): the bias the transistor view takes through its iref pin
#   cg, cgl = the T network's transfer capacitance and its load on the summing node in
#           phi2, the rows loop/loop_size.tcl derives from ca, cb and cc
#   tie   = loop::tie, the comparator's decision at exactly zero (+1), the reference's own
#   clock: the bench's clk is high from t = 0 and crosses vdd/2 t_nov + t_early before
#   each half period (dsm_clkgen.va), with edges beh_clk_edge t_early long.
proc loop::beh_values {sizes beh} {
    set sf loop_sizes.csv; set bf beh_params.csv
    # every row the deck names is read here, so a missing one stops the run at once
    foreach k {vdd vcm vref cs1 ci1 ca cb cc cs2 cd2 ci2 t_period t_nov t_early cu} { set $k [get $sizes $k $sf] }
    foreach k {ota_a0 ota_ugf ota_cl ota_cout ota_sr ota_swing cmp_vos} { set $k [get $beh $k $bf] }
    set v [dict create]
    set cout $ota_cout
    dict set v beh_cout $cout
    dict set v beh_gm [expr {2.0 * acos(-1) * $ota_ugf * ($ota_cl + $cout)}]
    dict set v beh_imax [expr {$ota_sr * ($ota_cl + $cout) / 2.0}]
    dict set v beh_vsw [expr {$ota_swing / 2.0}]
    if {[dict exists $sizes iref]} {
        dict set v beh_iref [dict get $sizes iref]
    } else {
        uplevel #0 [list source [ilma::root ota ota_files.tcl]]
        set op [dict create]
        foreach r [ota::params] { dict set op [dict get $r name] [dict get $r value] }
        dict set v beh_iref [get $op iref ota_params.csv]
    }
    dict set v beh_tie $loop::tie
    # the T network's transfer and load capacitances, as the sizing derived them
    dict set v beh_cg [get $sizes cg $sf]
    dict set v beh_cgl [get $sizes cgl $sf]
    set tr [expr {$loop::beh_clk_edge * $t_early}]
    dict set v beh_clk_tr $tr
    dict set v beh_clk_td [expr {$t_period / 2.0 - $t_nov - $t_early - $tr / 2.0}]
    dict set v beh_clk_pw [expr {$t_period / 2.0 - $tr}]
    dict set v beh_tsample [expr {$t_period / 2.0 - $t_nov - $t_early}]
    if {$t_period / 2.0 - $t_nov - $t_early <= 0} { error "$sf: t_nov + t_early ($t_nov + $t_early s) leave no phase in half of t_period ($t_period s)" }
    foreach k {beh_gm beh_imax beh_vsw beh_cout beh_iref} {
        if {[dict get $v $k] <= 0} { error "the behavioural view's $k comes out [dict get $v $k]: check $sf and $bf" }
    }
    return $v
}

# Linear settling of one integrator in phi2 (dsm_ota.va: a transconductor gm into its
# own cout plus the integrating capacitor Ci in series with the summing node's load S):
#   beta = Ci / (Ci + S),  C = cout + Ci S / (Ci + S),  tau = C / (gm beta)
# and the fraction left when the top plates open (phi2 rising to phi2e falling),
#   eps = exp(-(T/2 - t_nov - t_early) / tau).
# Slewing is left out: it ends well inside the phase and only shortens the linear part.
proc loop::beh_settling {ci s gm cout t} {
    set beta [expr {$ci / double($ci + $s)}]
    set c [expr {$cout + $ci * $s / double($ci + $s)}]
    set tau [expr {$c / ($gm * $beta)}]
    return [dict create tau $tau eps [expr {exp(-$t / $tau)}]]
}

# The reference loop's parameters (loop::run) for the same files: the same capacitors,
# a1 = a2 = ota_a0 (the behavioural OTA's gain is constant over the swing), clipping at
# ota_swing (differential), the comparator offset, eps from loop::beh_settling, and the
# T network's load on the summing node (cgl).
proc loop::beh_tcl_params {sizes beh} {
    set v [beh_values $sizes $beh]
    set p [dict create vref [get $sizes vref loop_sizes.csv]]
    foreach k {cs1 ci1 cs2 cd2 ci2} { dict set p $k [get $sizes $k loop_sizes.csv] }
    dict set p cg [dict get $v beh_cg]
    set a0 [get $beh ota_a0 beh_params.csv]
    dict set p a1 $a0
    dict set p a2 $a0
    set t [dict get $v beh_tsample]
    set gm [dict get $v beh_gm]; set co [dict get $v beh_cout]
    set s1 [expr {[dict get $p cs1] + [dict get $v beh_cgl]}]
    set s2 [expr {[dict get $p cs2] + [dict get $p cd2]}]
    dict set p eps1 [dict get [beh_settling [dict get $p ci1] $s1 $gm $co $t] eps]
    dict set p eps2 [dict get [beh_settling [dict get $p ci2] $s2 $gm $co $t] eps]
    set sw [get $beh ota_swing beh_params.csv]
    dict set p clip1 $sw
    dict set p clip2 $sw
    dict set p vos [get $beh cmp_vos beh_params.csv]
    dict set p cgl [dict get $v beh_cgl]
    return $p
}

# The input both models see: u(t) = A vref sin(2 pi K t / (N T)), A = 10^(dBFS/20). The
# reference loop takes it at each cycle's sampling instant t_i = i T + T/2 - t_nov -
# t_early (phi1e falling), hence the phase. Returns loop::run's sine dict.
proc loop::beh_stimulus {sizes dbfs bin n} {
    set T [get $sizes t_period loop_sizes.csv]
    set ts [expr {$T / 2.0 - [get $sizes t_nov loop_sizes.csv] - [get $sizes t_early loop_sizes.csv]}]
    set amp [expr {pow(10.0, $dbfs / 20.0) * [get $sizes vref loop_sizes.csv]}]
    return [dict create amp $amp bin $bin n $n phase [expr {2.0 * acos(-1) * $bin * $ts / ($n * $T)}]]
}

# The Verilog-A modules compiled once each (openvaf --target_cpu generic), cached in
# build/loop/osdi by their content, so that an edited module is compiled again and an
# unchanged one never is. Parallel runs may race: each compiles to a temporary name
# and renames, which is atomic. Returns the .osdi files.
proc loop::beh_osdi {} {
    set dir [ilma::root build loop osdi]
    file mkdir $dir
    set out {}
    foreach va [lsort [glob [ilma::root loop va *.va]]] {
        set sum [lindex [exec sha256sum $va] 0]
        set name [file rootname [file tail $va]]
        set osdi [file join $dir $name-[string range $sum 0 15].osdi]
        if {![file exists $osdi]} {
            set tmp $osdi.[pid].tmp
            if {[catch {exec openvaf --target_cpu generic -o $tmp $va 2>@1} msg]} {
                file delete $tmp
                error "openvaf could not compile $va: [lindex [split $msg \n] end]"
            }
            file rename -force $tmp $osdi
        }
        lappend out $osdi
    }
    return $out
}

# --- a run's files ------------------------------------------------------------------------

# DIR/bits.txt and DIR/states.txt as loop::run returns them: a dict v x1 x2.
proc loop::beh_read {dir} {
    foreach f {bits.txt states.txt} {
        if {![file exists [file join $dir $f]]} { error "no $f in $dir: run loop/beh_run.tcl -out $dir" }
    }
    set v {}; set x1 {}; set x2 {}
    foreach l [split [string trim [ilma::slurp [file join $dir bits.txt]]] \n] { lappend v [string trim $l] }
    foreach l [split [string trim [ilma::slurp [file join $dir states.txt]]] \n] {
        lassign $l a b
        lappend x1 $a; lappend x2 $b
    }
    return [dict create v $v x1 $x1 x2 $x2]
}

# --- the agreement gates ------------------------------------------------------------------

# What separates two runs (dicts v x1 x2, as loop::run and loop::beh_read give):
# bit: the first cycle whose bits differ (-1: none); dx, at, which: the largest state
# difference over the cycles, its cycle and state; n: the cycles compared.
proc loop::states_diff {a b} {
    foreach k {v x1 x2} {
        if {![dict exists $a $k] || ![dict exists $b $k]} { error "loop::states_diff: a run without $k" }
    }
    set n [llength [dict get $a v]]
    foreach r [list $a $b] {
        foreach k {v x1 x2} {
            if {[llength [dict get $r $k]] != $n} { return [dict create n $n bit 0 dx inf at 0 which length] }
        }
    }
    set bit -1
    set i 0
    foreach p [dict get $a v] q [dict get $b v] {
        if {$p != $q} { set bit $i; break }
        incr i
    }
    set dx 0.0; set at -1; set which ""
    foreach k {x1 x2} {
        set i 0
        foreach p [dict get $a $k] q [dict get $b $k] {
            # a state that is no number (NaN, empty) is as far as can be
            if {[catch {expr {abs($p - $q)}} d] || $d != $d} { set d inf }
            if {$d > $dx || $at < 0} { set dx $d; set at $i; set which $k }
            incr i
        }
    }
    return [dict create n $n bit $bit dx $dx at $at which $which]
}

# The gate: the same bitstream and every state within tol (V). 1 passes, 0 fails.
proc loop::agree_states {a b tol} {
    set d [states_diff $a $b]
    expr {[dict get $d bit] < 0 && [dict get $d dx] <= $tol}
}

# The same, in words, for a failure message.
proc loop::states_report {a b} {
    set d [states_diff $a $b]
    set t "[dict get $d n] cycles: "
    if {[dict get $d which] eq "length"} { return "${t}the runs differ in length" }
    append t [expr {[dict get $d bit] < 0 ? "same bits" : "bits differ first at cycle [dict get $d bit]"}]
    append t [format ", largest state difference %.3g mV (%s, cycle %d)" [expr {1e3 * [dict get $d dx]}] [dict get $d which] [dict get $d at]]
    return $t
}

# SNDRs within tol dB (the agreement gate of the noisy records).
proc loop::agree_sndr {a b tol} { ilma::agree $a $b $tol }

# A behavioural run (loop/beh_run.tcl -out DIR) against the reference loop on the same
# files, stimulus and noise samples: both SNDRs over the record's last NFFT cycles (when
# it holds that many), their difference, the state agreement over the first 256 cycles.
proc loop::beh_compare {dir} {
    if {![file exists [file join $dir run.txt]]} { error "no run.txt in $dir: run loop/beh_run.tcl -out $dir first" }
    set r [dict merge {sizes default params default} [ilma::results [file join $dir run.txt]]]
    set sf [dict get $r sizes]; set pf [dict get $r params]
    set S [loop::sizes [expr {$sf eq "default" ? "" : $sf}]]
    set B [loop::beh_params [expr {$pf eq "default" ? "" : $pf}]]
    set p [beh_tcl_params $S $B]
    set b [beh_read $dir]
    set N [llength [dict get $b v]]
    set n [dict get $r n]; set bin [dict get $r bin]
    set nz [expr {[file exists [file join $dir noise.txt]] ? [noise_read [file join $dir noise.txt]] : ""}]
    set t [run $p $N [beh_stimulus $S [dict get $r amp_dbfs] $bin $n] $nz]
    write_bits [file join $dir tcl_bits.txt] $t
    set c [dict create cycles $N amp_dbfs [dict get $r amp_dbfs] bin $bin n $n]
    if {$N >= $n} {
        set sb [dict get [sndr [file join $dir bits.txt] $n $bin [expr {$N - $n}]] sndr]
        set st [dict get [sndr [file join $dir tcl_bits.txt] $n $bin [expr {$N - $n}]] sndr]
        dict set c sndr_beh $sb
        dict set c sndr_tcl $st
        dict set c dsndr [format %.3f [expr {$sb - $st}]]
    } else {
        foreach k {sndr_beh sndr_tcl dsndr} { dict set c $k - }
    }
    set m [expr {min($N, 256)}]
    foreach k {v x1 x2} {
        dict set h $k [lrange [dict get $b $k] 0 $m-1]
        dict set q $k [lrange [dict get $t $k] 0 $m-1]
    }
    dict set c agree256 [agree_states $q $h 1e-3]
    dict set c states [states_report $q $h]
    return $c
}

# Writes a run of loop::run to a bits file (for spectrum.py).
proc loop::write_bits {file r} { ilma::write $file "[join [dict get $r v] \n]\n" }

# --- the model through benches of its own kind --------------------------------------------
# The parameters say what the transistor benches measured; these benches say what the
# model does with them. Both take the model cards of loop/dsm_beh.sch, the schematic the
# loop netlists, so that a card, loop::beh_values or a module that stops doing what its
# parameter says is measured here, not only read.

# The model card NAME of loop/dsm_beh.sch (".model NAME MODULE p={x} ..."), without
# xschem's escapes.
proc loop::beh_card {name} {
    set t [ilma::slurp [ilma::root loop dsm_beh.sch]]
    if {![regexp -line "^\\.model $name \[^\n\]*\$" $t card]} { error "loop/dsm_beh.sch: no model card $name" }
    return [string map [list "\\\{" "\{" "\\\}" "\}"] [string trim $card]]
}

# .param lines for every {name} a card uses, from beh_params.csv (or FILE) and
# loop::beh_values, as the loop's deck gives them.
proc loop::beh_card_params {card {params {}}} {
    set S [sizes]; set B [beh_params $params]
    set v [dict merge $S $B [beh_values $S $B]]
    set out ""
    foreach k [lsort -unique [lmap {- k} [regexp -all -inline {\{(\w+)\}} $card] {set k}]] {
        if {![dict exists $v $k]} { error "the model card \"$card\" names $k, which neither the loop's files nor loop::beh_values give" }
        append out ".param $k=[dict get $v $k]\n"
    }
    return $out
}

# A transistor OTA bench's netlist (xschem's, with the cells ota, ota_core, ota_bias,
# ota_cmfb) with the behavioural OTA in the cell's place, behind the same pins: the loop's
# dsm_otam card, always on (startoff=0: a bench measures the OTA alone), its output common
# mode held at vocm as the CMFB holds it; iref ends in a resistor that takes the bench's
# reference current at vocm (the model has no bias). ota/ota_bench.tcl's view beh.
proc loop::beh_ota_netlist {body {params {}}} {
    foreach c {ota ota_core ota_bias ota_cmfb} {
        regsub "\n\\.subckt $c .*?\n\\.ends\[^\n\]*\n" $body "\n" body
    }
    if {[regexp -line -nocase {^\.subckt\s+ota(_\w+)?\s} $body]} { error "the bench's netlist keeps a transistor cell after the behavioural OTA took its place" }
    set card [beh_card dsm_otam]
    append body "\n* the behavioural OTA of the loop (loop/va/dsm_ota.va, loop/dsm_beh.sch's card) behind the OTA's pins\n"
    append body [beh_card_params $card $params]
    append body "$card startoff=0\n"
    append body ".subckt ota vdd vss inp inn outp outn iref vocm phi1 phi1b phi2 phi2b\nN1 inp inn outp outn vocm dsm_otam\nRiref iref vss \{vocm/iref\}\n.ends ota\n"
    return $body
}

# The comparator's trip point by a static decision bench: the loop's dsm_cmpm card with
# beh_params.csv (or FILE), clocked at t_period; each cycle holds one static input from
# before the strobe (clk falling) until after it, and the bit is read half a cycle later.
# A search in three rounds of one transient each, every round a grid across the previous
# round's bracket: +-0.5 V (twice the loop's tolerated offset) in 10 mV, that bracket in
# 0.1 mV, that one in 1 uV. Returns a dict: trip (V, the input at which the bit turns +1,
# the middle of the last bracket), res (its half width), vos (= -trip: the offset as the
# reference loop adds it, sign(x2 + vos)), cycles (all rounds).
# The decisions must be monotonic: -1 up to one input, +1 from the next on.
proc loop::beh_cmp_trip {name {params {}}} {
    set S [sizes]
    set T [get $S t_period loop_sizes.csv]
    set vdd [get $S vdd loop_sizes.csv]
    set card [beh_card dsm_cmpm]
    set cpar [beh_card_params $card $params]
    set lo -0.5; set hi 0.5
    set cycles 0
    foreach n {100 100 100} {
        set step [expr {($hi - $lo) / $n}]
        set xs {}
        for {set i 0} {$i <= $n} {incr i} { lappend xs [expr {$lo + $i * $step}] }
        # value i from i T + 0.1 T (clk high, the master tracking) past the strobe at
        # i T + T/2; the bit read at i T + 0.95 T
        set pwl "0 [lindex $xs 0]"
        set ctl "run\n"
        set i 0
        foreach x $xs {
            if {$i} { append pwl " [expr {($i + 0.1) * $T}] [lindex $xs $i-1] [expr {($i + 0.1) * $T + 1e-9}] $x" }
            append ctl "meas tran q$i find v(q) at=[expr {($i + 0.95) * $T}]\necho \"q$i \$&q$i\" >> res.txt\n"
            incr i
        }
        set d [ilma::rundir $name]
        ilma::spiceinit $d [beh_osdi]
        ilma::write $d/cmp.cir "* the comparator's static decisions\n.param vdd=$vdd\n$cpar$card
Vdd vdd 0 \{vdd\}
Vclk clk 0 pulse(\{vdd\} 0 [expr {$T / 2}] 1n 1n [expr {$T / 2 - 1e-9}] $T)
Vx x 0 pwl($pwl)
N1 x 0 clk q qb vdd 0 dsm_cmpm
.tran [expr {$T / 100}] [expr {([llength $xs] + 0.2) * $T}] 0 [expr {$T / 16}]
.control
$ctl
.endc
.end
"
        ilma::spice $d cmp.cir
        set r [ilma::results $d/res.txt]
        set bits {}
        for {set i 0} {$i <= $n} {incr i} { lappend bits [expr {[dict get $r q$i] > $vdd / 2 ? 1 : -1}] }
        set k [lsearch -exact $bits 1]
        set span "[format %g $lo] .. [format %g $hi] V"
        if {$k < 0} { error "the comparator decides -1 over all of $span: its offset (cmp_vos) is below [format %g [expr {-$hi}]] V" }
        if {$k == 0} { error "the comparator decides +1 over all of $span: its offset (cmp_vos) is above [format %g [expr {-$lo}]] V" }
        if {[lsearch -exact [lrange $bits $k end] -1] >= 0} { error "the comparator's decisions over $span are not -1 up to one input and +1 from the next on: $bits" }
        set lo [lindex $xs $k-1]; set hi [lindex $xs $k]
        incr cycles [llength $xs]
    }
    set trip [expr {($lo + $hi) / 2.0}]
    return [dict create trip $trip res [expr {($hi - $lo) / 2.0}] vos [expr {-$trip}] cycles $cycles]
}
