# The readers of the two files ota/ota_size.tcl writes, ota_sizes.csv and ota_params.csv.
# Every script that reads them sources this file, so a damaged row stops each of them
# with the same one line: FILE:LINE: column X.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ilma

namespace eval ota {
    variable sizecols {dev model w l nf m d g s b role}
    variable paramcols {name value why}
    variable models {sg13_hv_nmos sg13_hv_pmos}
}

# A row of ota_sizes.csv, as csv_read's check, column by column in the file's order.
proc ota::Sizerow {r} {
    variable models
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $r dev]]} {
        error "column dev: \"[dict get $r dev]\" is not a device name (letters, digits, _)"
    }
    if {[dict get $r model] ni $models} {
        error "column model: \"[dict get $r model]\" is not one of [join $models {, }]"
    }
    ilma::csv_numeric {w l nf m} $r
    foreach c {w l} {
        if {[dict get $r $c] <= 0} { error "column $c: [dict get $r $c] is not a positive size (um)" }
    }
    foreach c {nf m} {
        set v [dict get $r $c]
        if {![string is integer -strict $v] || $v < 1} { error "column $c: \"$v\" is not a count of 1 or more" }
    }
    foreach c {d g s b} {
        if {[dict get $r $c] eq ""} { error "column $c: the net is empty" }
    }
}

# The rows of a size table (default ota/ota_sizes.csv), each a dict of sizecols.
proc ota::sizes {{file {}}} {
    variable sizecols
    if {$file eq ""} { set file [ilma::root ota ota_sizes.csv] }
    ilma::csv_columns $file $sizecols
    return [ilma::csv_read $file ota::Sizerow]
}

# The rows of the bench parameters (default ota/ota_params.csv): name value why.
proc ota::params {{file {}}} {
    variable paramcols
    if {$file eq ""} { set file [ilma::root ota ota_params.csv] }
    ilma::csv_columns $file $paramcols
    return [ilma::csv_read $file ilma::csv_named_value]
}
