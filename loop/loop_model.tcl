# The reference loop: the difference equations of the switched-capacitor modulator, in
# volts, charge by charge, so that the behavioural view (loop/va, loop/dsm_beh.sch) and
# later the transistor view can be held against it cycle by cycle.
#
# Topology (loop/loop_note.md): two delaying integrators (both sample in phi1 and
# integrate in phi2), a single-bit comparator that decides on x2 in the second half of
# phi1, a shared input/DAC capacitor Cs1 in the first integrator, separate sampling (Cs2)
# and DAC (Cd2) capacitors in the second, and a resonator branch (a capacitive T network
# of effective capacitance Cg) that feeds -x2 back into the first integrator.
#
# Each integrator is modelled by the charge on its integrating capacitor Ci, held as
# y = q/Ci. With the OTA's gain A and its input-referred noise vn held over a cycle, its
# output in phi1 is x = (y + vn) A/(A+1); in phi2 charge conservation at the summing
# node (top plates at the common mode in phi1, at the summing node vx = vn - x/A in phi2)
# gives
#     y' (1 + S/(Ci (A+1))) = y + sum Ck (sk - dk)/Ci + (S/Ci) vn A/(A+1),  S = sum Ck
# which is the leak and the gain error of finite gain without approximation. Incomplete
# linear settling leaves a fraction eps of each step: y' <- y + (1 - eps)(y' - y).
namespace eval loop {
    # The comparator's decision at exactly zero input: +1, as if its offset were +1 uV.
    # The first cycle always meets it (both states start at zero), so the reference loop
    # and the behavioural comparator break the tie alike.
    variable tie 1e-6
}

# Parameters (a dict):
#   vref   differential reference (DAC levels +-vref), V
#   cs1 ci1 cg     first integrator: shared input/DAC cap, integrating cap, resonator (eff.)
#   cs2 cd2 ci2    second integrator: sampling cap, DAC cap, integrating cap
#   a1 a2          OTA incremental DC gains at zero output (V/V; inf for ideal)
#   eps1 eps2      settling error fraction left at the end of phi2 (0 for ideal)
#   clip1 clip2    output clipping, differential V (inf for none)
#   vos            comparator offset, referred to x2, V
# optional (the resonator branch's load on the first summing node; default cg):
#   cgl            the capacitance the resonator branch hangs on the summing node in phi2,
#                  which enters S with cs1. A capacitive T network (ca from x2's side to
#                  the middle node, cc from there to the common mode, cb on to the summing
#                  node) transfers cg = ca cb/(ca+cb+cc) but loads the node with
#                  cb (ca+cc)/(ca+cb+cc), its middle node floating and ca's far end at vcm.
# optional (a gain that falls over the swing; default: constant gain):
#   a1sw a2sw      incremental gain at the output +-xsw1 / +-xsw2 (V/V)
#   xsw1 xsw2      the output (differential V) where that gain holds
# The static OTA then obeys vx = -h(x) with 1/A(x) = 1/a + (1/asw - 1/a)(x/xsw)^2, so
# h(x) = x/a + (1/asw - 1/a) x^3/(3 xsw^2): an odd curve, the third-order distortion of
# a differential output stage whose gain drops towards its rails.
proc loop::keys {} { list vref cs1 ci1 cg cs2 cd2 ci2 a1 a2 eps1 eps2 clip1 clip2 vos }
proc loop::optional {} { list a1sw a2sw xsw1 xsw2 cgl }

proc loop::check_params {p} {
    foreach k [keys] {
        if {![dict exists $p $k]} { error "loop parameters: no $k (needed: [join [keys] {, }])" }
    }
    foreach k [dict keys $p] {
        if {$k ni [keys] && $k ni [optional]} { error "loop parameters: unknown key $k (known: [join [concat [keys] [optional]] {, }])" }
        set v [dict get $p $k]
        # only a gain or a clipping level may be infinite (an ideal OTA)
        if {$v eq "inf" && $k in {a1 a2 clip1 clip2}} continue
        if {![string is double -strict $v] || abs($v) == inf} { error "loop parameters: $k \"$v\" is not a finite number" }
    }
    foreach i {1 2} {
        if {[dict exists $p a${i}sw] != [dict exists $p xsw$i]} { error "loop parameters: a${i}sw and xsw$i go together" }
    }
}

# Ideal parameters for given capacitors: infinite gain, no settling error, no clipping.
proc loop::ideal {caps} {
    set p [dict create a1 inf a2 inf eps1 0 eps2 0 clip1 inf clip2 inf vos 0]
    return [dict merge $p $caps]
}

# Runs N cycles. u: a Tcl list of N input samples (differential V, taken at the end of
# phi1) or a dict {amp A bin K n N ?dc D? ?phase P?} for a coherent sine
# u[n] = dc + A sin(2 pi K n / N + P).  noise: "" or a dict of lists of N samples each
# (differential V), keys any of: s1 (Cs1's sampled noise, input-referred), s2 (Cs2), d2
# (Cd2), g (resonator branch), o1 o2 (the OTAs' input-referred noise, held a cycle).
# Returns a dict: v (bits +-1), x1 x2 (the OTA outputs in phi1, V).
proc loop::run {p n u {noise ""}} {
    check_params $p
    dict with p {}
    foreach k {a1 a2} { if {[set $k] eq "inf"} { set $k 1e300 } }
    foreach k {clip1 clip2} { if {[set $k] eq "inf"} { set $k 1e300 } }
    # h(x) = x/a + c3 x^3: the summing-node error of each OTA
    foreach i {1 2} {
        set ia$i [expr {1.0 / [set a$i]}]
        set c3$i 0.0
        if {[info exists a${i}sw]} {
            set c3$i [expr {(1.0/[set a${i}sw] - 1.0/[set a$i]) / (3.0 * [set xsw$i]**2)}]
        }
    }
    set lin [expr {$c31 == 0.0 && $c32 == 0.0}]
    set S1 [expr {double($cs1 + ([info exists cgl] ? $cgl : $cg))}]
    set S2 [expr {double($cs2 + $cd2)}]
    set k1s [expr {$cs1 / double($ci1)}]
    set k1g [expr {$cg / double($ci1)}]
    set m1 [expr {1.0 + $S1 / double($ci1)}]
    set k2s [expr {$cs2 / double($ci2)}]
    set k2d [expr {$cd2 / double($ci2)}]
    set m2 [expr {1.0 + $S2 / double($ci2)}]
    set r1 [expr {1.0 - $eps1}]
    set r2 [expr {1.0 - $eps2}]

    # samples are numbers; a sine is a dict whose keys are words
    if {[string is double -strict [lindex $u 0]]} {
        if {[llength $u] < $n} { error "loop::run: [llength $u] input samples, $n needed" }
        set ulist $u
    } else {
        set ulist [sine $u $n]
    }
    foreach k {s1 s2 d2 g o1 o2} {
        if {$noise ne "" && [dict exists $noise $k]} {
            set nz($k) [dict get $noise $k]
            if {[llength $nz($k)] < $n} { error "loop::run: noise $k has [llength $nz($k)] samples, $n needed" }
        } else {
            set nz($k) {}
        }
        set e($k) 0.0
    }
    set noisy [expr {$noise ne ""}]
    set vos [expr {$vos + $loop::tie}]
    set y1 0.0; set y2 0.0
    set vl {}; set x1l {}; set x2l {}
    for {set i 0} {$i < $n} {incr i} {
        set ui [lindex $ulist $i]
        if {$noisy} {
            foreach k {s1 s2 d2 g o1 o2} {
                if {[llength $nz($k)]} { set e($k) [lindex $nz($k) $i] }
            }
        }
        # phi1: the OTAs hold (x = y + vx, vx = vn - h(x)); integrator 2 and the
        # resonator sample, the comparator decides
        if {$lin} {
            set x1 [expr {($y1 + $e(o1)) / (1.0 + $ia1)}]
            set x2 [expr {($y2 + $e(o2)) / (1.0 + $ia2)}]
        } else {
            set x1 [Solve [expr {$y1 + $e(o1)}] 1.0 $ia1 $c31]
            set x2 [Solve [expr {$y2 + $e(o2)}] 1.0 $ia2 $c32]
        }
        if {$x1 > $clip1} { set x1 $clip1 } elseif {$x1 < -$clip1} { set x1 [expr {-$clip1}] }
        if {$x2 > $clip2} { set x2 $clip2 } elseif {$x2 < -$clip2} { set x2 [expr {-$clip2}] }
        set v [expr {$x2 + $vos >= 0.0 ? 1 : -1}]   ;# vos holds the tie-break
        lappend vl $v; lappend x1l $x1; lappend x2l $x2
        # phi2: bottom plates to the DAC levels, top plates to the summing node:
        #   x' = Y + m vn - m h(x'),  Y = y + sum Ck (sk - dk)/Ci,  m = 1 + S/Ci
        #   y' = x' - vx'  (the charge left on Ci)
        set Y1 [expr {$y1 + $k1s * ($ui + $e(s1) - $v * $vref) + $k1g * (-$x2 + $e(g))}]
        set Y2 [expr {$y2 + $k2s * ($x1 + $e(s2)) + $k2d * ($e(d2) - $v * $vref)}]
        if {$lin} {
            set xn1 [expr {($Y1 + $m1 * $e(o1)) / (1.0 + $m1 * $ia1)}]
            set xn2 [expr {($Y2 + $m2 * $e(o2)) / (1.0 + $m2 * $ia2)}]
            set n1 [expr {$xn1 * (1.0 + $ia1) - $e(o1)}]
            set n2 [expr {$xn2 * (1.0 + $ia2) - $e(o2)}]
        } else {
            set xn1 [Solve [expr {$Y1 + $m1 * $e(o1)}] $m1 $ia1 $c31]
            set xn2 [Solve [expr {$Y2 + $m2 * $e(o2)}] $m2 $ia2 $c32]
            set n1 [expr {$xn1 + $xn1 * $ia1 + $c31 * $xn1**3 - $e(o1)}]
            set n2 [expr {$xn2 + $xn2 * $ia2 + $c32 * $xn2**3 - $e(o2)}]
        }
        set y1 [expr {$y1 + $r1 * ($n1 - $y1)}]
        set y2 [expr {$y2 + $r2 * ($n2 - $y2)}]
        # an OTA at its limit holds no more charge than its swing allows
        set lim1 [expr {$clip1 * (1.0 + $ia1)}]
        set lim2 [expr {$clip2 * (1.0 + $ia2)}]
        if {$y1 > $lim1} { set y1 $lim1 } elseif {$y1 < -$lim1} { set y1 [expr {-$lim1}] }
        if {$y2 > $lim2} { set y2 $lim2 } elseif {$y2 < -$lim2} { set y2 [expr {-$lim2}] }
    }
    return [dict create v $vl x1 $x1l x2 $x2l]
}

# x + m h(x) = Y with h(x) = ia x + c3 x^3, by Newton from the linear solution: h is
# a small correction (ia, c3 x^2 << 1), so three steps reach double precision.
proc loop::Solve {Y m ia c3} {
    set x [expr {$Y / (1.0 + $m * $ia)}]
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$x - ($x + $m * ($ia * $x + $c3 * $x**3) - $Y) / (1.0 + $m * ($ia + 3.0 * $c3 * $x**2))}]
    }
    return $x
}

# Coherent sine samples: {amp A bin K n N ?dc D? ?phase P?}
proc loop::sine {spec n} {
    set s [dict merge {dc 0.0 phase 0.0} $spec]
    foreach k {amp bin} { if {![dict exists $s $k]} { error "loop::sine: no $k" } }
    set N [expr {[dict exists $s n] ? [dict get $s n] : $n}]
    set w [expr {2.0 * acos(-1) * [dict get $s bin] / double($N)}]
    set a [dict get $s amp]; set d [dict get $s dc]; set ph [dict get $s phase]
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [expr {$d + $a * sin($w * $i + $ph)}] }
    return $r
}
