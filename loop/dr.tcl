# Dynamic range from an amplitude sweep: the distance below full scale at which the
# modulator's SNDR would fall to 0 dB.
#
# The rule. Where the in-band noise does not depend on the input, SNDR rises dB for dB
# with the amplitude, so the points there lie on SNDR = amp + c and DR = c. The slope is
# held at exactly 1 rather than fitted: a free slope over a few scattered points
# (a 16384-point record scatters by a dB or more) tilts the line, and the extrapolation
# to 0 dB SNDR multiplies that tilt by the distance. c is then the least-squares offset,
# the mean of sndr - amp over the points that qualify:
#   amp  <= peak_amp - 20 dB  the peak is where overload noise and distortion take over;
#                             20 dB below it the loop's noise is its small-signal noise
#   sndr >= 6 dB              below that the tone barely stands above the noise and the
#                             figure scatters most
#   and no point below the first one (going down in amplitude) that misses 6 dB:
#                             at tiny inputs a single-bit loop falls into its idle
#                             pattern, whose in-band noise is lower (the reference loop:
#                             about -97 dBFS at zero input against -83 dBFS at -40 dBFS),
#                             so SNDR can climb back over 6 dB at -90 dBFS and would
#                             pull c up by several dB
# peak_amp is the amplitude of the largest SNDR of the sweep. Fewer than 3 qualifying
# points is an error: a DR from one or two points is the scatter of those points.
namespace eval loop {
    variable dr_below_peak 20.0
    variable dr_min_sndr 6.0
    variable dr_min_points 3
}

# pairs: a list of {amp_dBFS sndr_dB}. Returns DR in dB (positive: dB below full scale).
proc loop::dr {pairs} {
    variable dr_below_peak
    variable dr_min_sndr
    variable dr_min_points
    if {![llength $pairs]} { error "loop::dr: no points (want a list of {amp_dBFS sndr_dB} pairs)" }
    set i 0
    foreach pr $pairs {
        incr i
        if {[llength $pr] != 2} { error "loop::dr: point $i \"$pr\" is not a pair {amp_dBFS sndr_dB}" }
        foreach v $pr {
            if {![string is double -strict $v] || $v != $v} { error "loop::dr: point $i \"$pr\": \"$v\" is not a number" }
        }
    }
    set best [lindex $pairs 0]
    foreach pr $pairs {
        if {[lindex $pr 1] > [lindex $best 1]} { set best $pr }
    }
    set peak_amp [lindex $best 0]
    set sum 0.0; set used 0
    foreach pr [lsort -real -decreasing -index 0 $pairs] {
        lassign $pr a s
        if {$a > $peak_amp - $dr_below_peak} { continue }
        if {$s < $dr_min_sndr} { break }
        set sum [expr {$sum + ($s - $a)}]
        incr used
    }
    if {$used < $dr_min_points} {
        error "loop::dr: $used of [llength $pairs] points qualify (amp <= [format %g [expr {$peak_amp - $dr_below_peak}]] dBFS, $dr_below_peak dB below the peak at $peak_amp dBFS, down to the first SNDR under $dr_min_sndr dB); the slope-1 fit needs $dr_min_points: add amplitudes in that range"
    }
    return [expr {$sum / $used}]
}

# The peak of a sweep, a list of {amp sndr ...} in amplitude order: one record's SNDR
# scatters by half a dB, so the peak is the highest mean of three neighbouring points,
# at the middle one's amplitude. Returns {peak amp}.
proc loop::peak {sweep} {
    set n [llength $sweep]
    if {$n < 3} { error "loop::peak: $n points, 3 or more needed" }
    set best -1e9
    for {set i 1} {$i < $n - 1} {incr i} {
        set m 0.0
        foreach j [list [expr {$i - 1}] $i [expr {$i + 1}]] { set m [expr {$m + [lindex $sweep $j 1]}] }
        if {$m > $best} { set best $m; set k $i }
    }
    list [expr {$best / 3.0}] [lindex $sweep $k 0]
}
