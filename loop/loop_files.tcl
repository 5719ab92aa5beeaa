# The readers of the loop's files: loop_sizes.csv (what loop/loop_size.tcl decides:
# capacitors, coefficients, clock plan) and beh_params.csv (what loop/beh_params.tcl
# collects from the transistor benches for the behavioural view). Every script that
# reads them sources this file, so a damaged row stops each with the same one line.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma
source [file join [file dirname [file normalize [info script]]] loop_model.tcl]

namespace eval loop {
    variable sizecols {name value unit why}
    variable paramcols {name value unit source why}
}

# name -> value of loop/loop_sizes.csv (or FILE)
proc loop::sizes {{file {}}} {
    variable sizecols
    if {$file eq ""} { set file [ilma::root loop loop_sizes.csv] }
    ilma::csv_columns $file $sizecols
    set d [dict create]
    foreach r [ilma::csv_read $file ilma::csv_named_value] { dict set d [dict get $r name] [dict get $r value] }
    return $d
}

# name -> {value unit source why} of loop/beh_params.csv (or FILE)
proc loop::beh_rows {{file {}}} {
    variable paramcols
    if {$file eq ""} { set file [ilma::root loop beh_params.csv] }
    ilma::csv_columns $file $paramcols
    set d [dict create]
    foreach r [ilma::csv_read $file ilma::csv_named_value] {
        dict set d [dict get $r name] [dict filter $r key value unit source why]
    }
    return $d
}
# name -> value
proc loop::beh_params {{file {}}} {
    set d [dict create]
    dict for {k r} [beh_rows $file] { dict set d $k [dict get $r value] }
    return $d
}

# A value by name, with the valid names in the error.
proc loop::get {d name what} {
    if {![dict exists $d $name]} { error "$what has no $name (it has [join [lsort [dict keys $d]] {, }])" }
    dict get $d $name
}

# SNDR and the other figures of a record (one sample a line) by loop/spectrum.py, as a
# dict key -> value; extra: more of its options (--time, --psd FILE).
proc loop::sndr {file n bin skip {osr 64} {extra {}}} {
    set out [exec python3 [ilma::root loop spectrum.py] $file --n $n --bin $bin --osr $osr --skip $skip {*}$extra]
    set r [dict create]
    foreach l [split $out \n] { if {[llength $l] == 2} { dict set r {*}$l } }
    return $r
}
