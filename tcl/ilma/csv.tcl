# CSV through tcllib's csv package (Debian tcllib, installed by `make setup`).
# A reader's mistake in a file must come back as one line naming the file, the line and
# the column, so rows are split one physical line at a time (none of our files quotes a
# line break) and a row check runs with the line number at hand.
package require csv

# Rows of a CSV file as a list of dicts keyed by the header (the first line). Blank
# lines and lines starting with # are skipped. `check`, when given, is a command prefix
# called with each row dict; an error it raises ("column gm: ...") comes back as
# "FILE:LINE: column gm: ...".
proc ilma::csv_read {file {check {}}} {
    if {![file readable $file]} { error "$file: no such file (or not readable)" }
    set lines [split [slurp $file] \n]
    set hdr {}
    set rows {}
    set n 0
    foreach l $lines {
        incr n
        set l [string trimright $l \r]
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[catch {csv::split $l} f]} { error "$file:$n: not a CSV row ($f)" }
        if {![llength $hdr]} {
            set hdr $f
            if {[llength [lsort -unique $hdr]] != [llength $hdr]} { error "$file:$n: a column name appears twice in the header" }
            continue
        }
        if {[llength $f] != [llength $hdr]} {
            error "$file:$n: [llength $f] fields where the header has [llength $hdr] ([join $hdr ,])"
        }
        set r [dict create]
        foreach k $hdr v $f { dict set r $k [string trim $v] }
        if {[llength $check] && [catch {{*}$check $r} msg]} { error "$file:$n: $msg" }
        lappend rows $r
    }
    if {![llength $hdr]} { error "$file: empty (no header line)" }
    return $rows
}

# The header line of a CSV file, as a list.
proc ilma::csv_header {file} {
    foreach l [split [slurp $file] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        return [csv::split [string trimright $l \r]]
    }
    error "$file: empty (no header line)"
}

proc ilma::csv_write {file header rows} {
    set t "[csv::join $header]\n"
    foreach r $rows {
        set v {}
        foreach k $header { lappend v [dict get $r $k] }
        append t "[csv::join $v]\n"
    }
    write $file $t
}

# A row check for csv_read: every column named must hold a number. The message names
# the first column that does not.
proc ilma::csv_numeric {cols r} {
    foreach c $cols {
        set v [dict get $r $c]
        if {![string is double -strict $v]} { error "column $c: \"$v\" is not a number" }
    }
}

# Refuses a file whose header lacks a column the reader needs, naming the header and
# the columns wanted: "FILE:1: no column X; the header is ..., the file needs ...".
proc ilma::csv_columns {file want} {
    set hdr [csv_header $file]
    foreach c $want {
        if {$c ni $hdr} { error "$file:1: no column $c; the header is [join $hdr ,], the file needs [join $want ,]" }
    }
}

# A row check for csv_read on files of named values (a parameter table): the name is
# one word a script can use, the value a number.
proc ilma::csv_named_value {r} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $r name]]} {
        error "column name: \"[dict get $r name]\" is not a parameter name"
    }
    csv_numeric value $r
}
