# Planted faults: a copy of the repository's sources carrying one deliberate bug, made by
# the test machinery (tests/faults.tcl, the test files), never a switch of the product.
# The product's scripts draw and simulate the design only; no option or environment
# setting of theirs can put a faulty circuit into their own results. A fault is either
#   a patch, tests/cases/faults/NAME.patch (unified diff, paths relative to the
#   repository, `patch -p1`), whose first line says it is a deliberate test bug, or
#   an edit a test makes on the copy (a value of a committed table changed by code),
#   named by the test, with its description.
# The copy lives in build/plant/NAME/ with a build/ of its own and PLANTED.txt naming
# the bug; what the copy's flow writes stays there.
namespace eval ilma::plant {
    # the mark every patch opens with
    variable mark "# DELIBERATE TEST BUG"
}

# A fault's patch: tests/cases/faults/NAME.patch, or NAME itself when it is the path of
# a .patch file (a test's own).
proc ilma::plant::patchfile {name} {
    if {[file extension $name] eq ".patch"} { return [file normalize $name] }
    ilma::root tests cases faults $name.patch
}

# The patches there are: their names.
proc ilma::plant::names {} {
    lsort [lmap f [glob -nocomplain -directory [ilma::root tests cases faults] *.patch] {file rootname [file tail $f]}]
}

# The first lines of a patch up to its diff: what the bug is and why it is there.
proc ilma::plant::about {name} {
    variable mark
    set f [patchfile $name]
    if {![file exists $f]} { error "no planted fault \"$name\": the faults are [join [names] {, }]" }
    set head {}
    foreach l [split [ilma::slurp $f] \n] {
        if {[string match "--- *" $l] || [string match "diff *" $l]} break
        lappend head $l
    }
    if {![string match "$mark*" [lindex $head 0]]} {
        error "[file tail $f]: its first line must say \"$mark\" (a patch that plants a fault says so)"
    }
    return [string trim [join $head \n]]
}

# The files of the repository a copy takes: what git tracks and what it would track
# (a new file not yet added), else every file outside build/ and .git.
proc ilma::plant::Sources {} {
    set root [ilma::root]
    set here [pwd]
    cd $root
    set rc [catch {exec git ls-files -co --exclude-standard 2>/dev/null} out]
    cd $here
    if {!$rc} {
        # a tracked file deleted in the working tree is not a source any more
        return [lmap f [lsearch -all -inline -not -glob [split $out \n] build/*] {
            expr {[file isfile [file join $root $f]] ? $f : [continue]}
        }]
    }
    set files {}
    set dirs [list $root]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach p [glob -nocomplain -directory $d *  .*] {
            set t [file tail $p]
            if {$t in {. .. .git build}} continue
            if {[file isdirectory $p]} { lappend dirs $p } else {
                lappend files [string range $p [string length $root]+1 end]
            }
        }
    }
    return $files
}

# A fresh copy of the sources in build/plant/NAME (removed first); returns its root.
proc ilma::plant::copy {name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "plant name \"$name\" must be letters, digits and _" }
    set tree [ilma::root build plant $name]
    file delete -force $tree
    file mkdir $tree
    foreach f [Sources] {
        set src [ilma::root $f]
        file mkdir [file dirname [file join $tree $f]]
        file copy -force $src [file join $tree $f]
    }
    return $tree
}

# The copy with the patch NAME applied, in build/plant/AS (default NAME: a test that
# plants beside the flow takes a name of its own): every hunk must apply, or the fault
# cannot be planted on today's sources and this stops, naming the patch (no fuzz: a
# hunk whose context moved is a patch to remake, not one to place near enough).
proc ilma::plant::patched {name {as ""}} {
    set about [about $name]
    set tree [copy [expr {$as eq "" ? $name : $as}]]
    set f [patchfile $name]
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -d $tree -i $f 2>@1} out]} {
        error "[file tail $f] no longer applies to the sources: [string map {\n { | }} [string trim $out]]"
    }
    ilma::write [file join $tree PLANTED.txt] "$about\n"
    return $tree
}

# A copy that a test edits by code: the command prefix cmd runs with the copy's root
# appended.
proc ilma::plant::edited {name about cmd} {
    set tree [copy $name]
    {*}$cmd $tree
    ilma::write [file join $tree PLANTED.txt] "[set ::ilma::plant::mark]: $about\n"
    return $tree
}
