# Pictures of the loop's system note, drawn by gnuplot from Tcl: the SQNR against the
# input amplitude, and the histograms of the two states at the design amplitude.
namespace eval loop::plot {
    variable size {900 420}
    variable font "sans,11"
}

# Runs gnuplot on NAME.gp in DIR; any word from gnuplot (a warning is a wrong picture)
# is an error. Copies NAME.svg to OUT.
proc loop::plot::Run {dir name out} {
    set here [pwd]
    cd $dir
    set rc [catch {exec gnuplot $name.gp 2>@1} msg]
    cd $here
    if {$rc || [string trim $msg] ne ""} { error "gnuplot: [string range $msg 0 600] (script $dir/$name.gp)" }
    # the picture replaces the committed one only when it differs (make compares times)
    ilma::update $out [ilma::slurp [file join $dir $name.svg]]
}

proc loop::plot::Head {name title} {
    variable size; variable font
    return "set terminal svg size [join $size ,] font '$font' noenhanced\nset output '$name.svg'\nset title '$title'\nset grid\n"
}

# sweep rows: {amp sqnr ...}; designed loop and the normalised one (same NTF, ideal ratios)
proc loop::plot::sqnr {out dir sweep nsweep} {
    set d ""
    foreach r $sweep { append d [format "%g %.3f\n" [lindex $r 0] [lindex $r 1]] }
    append d "\n\n"
    foreach r $nsweep { append d [format "%g %.3f\n" [lindex $r 0] [lindex $r 1]] }
    ilma::write [file join $dir sqnr.dat] $d
    set gp [Head sqnr "Reference loop: SQNR in 10 kHz against input amplitude (65536-point records, Hann)"]
    append gp "set xlabel 'input amplitude (dBFS)'\nset ylabel 'SQNR (dB)'\nset key left top\n"
    append gp "set xrange \[-95:0\]\nset yrange \[-10:90\]\n"
    append gp "plot 'sqnr.dat' index 0 with linespoints lw 2 pt 7 title 'designed capacitors', \\\n"
    append gp "  'sqnr.dat' index 1 with lines lw 1 dt 2 title 'exact ratios', \\\n"
    append gp "  70 with lines lc rgb '#d62728' dt 3 title 'peak SNDR row (70 dB)'\n"
    ilma::write [file join $dir sqnr.gp] $gp
    Run $dir sqnr $out
}

# Histograms of x1 and x2 (V, differential), 0.02 V bins, as a share of the cycles, with
# the swing over which the OTA's gain row is held.
proc loop::plot::hist {out dir x1 x2 amp swing} {
    set d ""
    foreach l [list $x1 $x2] {
        array unset h
        foreach x $l { incr h([expr {int(floor($x / 0.02))}]) }
        set n [llength $l]
        foreach k [lsort -integer [array names h]] {
            append d [format "%.3f %.6f\n" [expr {($k + 0.5) * 0.02}] [expr {double($h($k)) / $n}]]
        }
        append d "\n\n"
    }
    ilma::write [file join $dir hist.dat] $d
    set gp [Head hist "Reference loop: state histograms at the design amplitude ($amp dBFS)"]
    append gp "set xlabel 'integrator output, differential (V)'\nset ylabel 'share of cycles per 20 mV'\n"
    append gp "set style fill transparent solid 0.4\nset xrange \[-1.5:1.5\]\n"
    # the swing the OTA gain row is held over
    foreach x [list -$swing $swing] {
        append gp "set arrow from $x, graph 0 to $x, graph 1 nohead dt 2 lc rgb '#d62728'\n"
    }
    append gp "set label 'OTA gain row over +-$swing V' at $swing, graph 0.6 right offset -0.5,0 tc rgb '#d62728'\nset key left top\n"
    append gp "plot 'hist.dat' index 0 with boxes lc rgb '#1f77b4' title 'x1 (OTA1)', \\\n"
    append gp "  'hist.dat' index 1 with boxes lc rgb '#ff7f0e' title 'x2 (OTA2)'\n"
    ilma::write [file join $dir hist.gp] $gp
    Run $dir hist $out
}

# SNDR against amplitude of the behavioural view and the reference loop (records from
# loop_sweep.tcl: dicts with amp, beh and tcl spectra), with each one's slope-1 DR line.
proc loop::plot::views {out dir recs drb drt} {
    set d ""
    foreach v {beh tcl} {
        foreach r $recs { append d [format "%g %.3f\n" [dict get $r amp] [dict get [dict get $r $v] sndr]] }
        append d "\n\n"
    }
    ilma::write [file join $dir views.dat] $d
    set gp [Head views "SNDR in 10 kHz against input amplitude: behavioural view and reference loop"]
    append gp "set xlabel 'input amplitude (dBFS)'\nset ylabel 'SNDR (dB)'\nset key left top\n"
    append gp "set xrange \[-95:0\]\nset yrange \[-10:90\]\n"
    append gp "plot 'views.dat' index 0 with linespoints lw 2 pt 7 title 'behavioural view (ngspice, Verilog-A)', \\\n"
    append gp "  'views.dat' index 1 with linespoints lw 1 pt 6 dt 2 title 'reference loop (Tcl)', \\\n"
    append gp "  x + [format %.3f $drb] with lines lc rgb '#888888' dt 3 title 'slope 1, DR [format %.1f $drb] dB (behavioural)', \\\n"
    append gp "  70 with lines lc rgb '#d62728' dt 3 title 'peak SNDR row (70 dB)'\n"
    ilma::write [file join $dir views.gp] $gp
    Run $dir views $out
}
