package ifneeded ilma 0.1 [list apply {{dir} {
    foreach f {kit.tcl run.tcl csv.tcl spec.tcl brief.tcl test.tcl table.tcl sch.tcl plant.tcl records.tcl} {
        if {[file exists [file join $dir $f]]} { uplevel #0 [list source [file join $dir $f]] }
    }
    package provide ilma 0.1
}} $dir]
