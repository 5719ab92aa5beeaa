# Pictures of the loop's system note, drawn by gnuplot from Tcl: the SQNR against the
# input amplitude, and the histograms of the two states at the peak amplitude.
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
    file copy -force [file join $dir $name.svg] $out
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

# Histograms of x1 and x2 (V, differential), 0.02 V bins, as a share of the cycles.
proc loop::plot::hist {out dir x1 x2 amp} {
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
    set gp [Head hist "Reference loop: state histograms at the peak amplitude ($amp dBFS)"]
    append gp "set xlabel 'integrator output, differential (V)'\nset ylabel 'share of cycles per 20 mV'\n"
    append gp "set style fill transparent solid 0.4\nset xrange \[-1.5:1.5\]\n"
    append gp "plot 'hist.dat' index 0 with boxes lc rgb '#1f77b4' title 'x1 (OTA1)', \\\n"
    append gp "  'hist.dat' index 1 with boxes lc rgb '#ff7f0e' title 'x2 (OTA2)'\n"
    ilma::write [file join $dir hist.gp] $gp
    Run $dir hist $out
}
