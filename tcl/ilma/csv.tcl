# Plain CSV (no quoted commas in our tables) as a list of dicts, header first.
proc ilma::csv_read {file} {
    set lines [split [string trim [slurp $file]] \n]
    set hdr [split [string trim [lindex $lines 0]] ,]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set r [dict create]
        foreach k $hdr v [split $l ,] { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}

proc ilma::csv_write {file header rows} {
    set t "[join $header ,]\n"
    foreach r $rows {
        set v {}
        foreach k $header {
            if {[string first , [dict get $r $k]] >= 0} { error "csv_write: a comma in $k: [dict get $r $k]" }
            lappend v [dict get $r $k]
        }
        append t "[join $v ,]\n"
    }
    write $file $t
}
