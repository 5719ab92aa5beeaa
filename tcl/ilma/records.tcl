# What a simulation ran, as a fingerprint, and the records table of a committed page.
#
# A committed datasheet made from runs CI cannot repeat (the full form's corners, its
# Monte Carlo count, the behavioural view's 65536-cycle sweep) carries a table of the
# records its figures come from: each record's name, the runner's arguments and the
# fingerprint of what that record simulated. The runners (loop/beh_run.tcl,
# ota/ota_bench.tcl) write the fingerprint into each record's result when they run, and
# give it without simulating in their deck-only mode, so that a test rebuilds every
# fingerprint from the committed sources in seconds and holds the page's table against
# what `make` would run now (`make -n -B FORM=full TARGETS`).
#
# The fingerprint is that of the files the simulator reads, never of the scripts that
# wrote them: a refactor that leaves every deck as it was leaves the page current; a
# model, parameter, netlist, stimulus or noise sample that moves makes it stale. The one
# input taken in place of what is simulated is Magic's RC extraction, whose text is not
# the same twice from one layout (ota/ota_bench.tcl prints the layout it read instead).
#   ilma::layout_print DIR SCRIPT -> {mag SHA pex SHA}: the layout in DIR (its cells'
#       .mag files less their timestamps) and the extraction script (less its comment
#       and blank lines); ota/ota_pex.tcl
#       writes it into the netlist it makes, so that a record on an extraction names
#       the layout that extraction read, not whatever build/ holds when it is printed
#   ilma::deck_print DIR FILES ?TOP?  -> 16 hex digits of SHA-256 over the files' canonical
#       text: comment lines (*) and blank lines left out, the repository's and the
#       kit's folders as <root> and <pdk>, every number to 12 significant digits (a
#       last-bit difference of a libm function is no change of what is simulated)
#   ilma::records::table ROWS   -> markdown rows of {name args print} ...
#   ilma::records::parse TEXT   -> the rows of a page's records table
#   ilma::records::make_runs TARGETS RUNNER ?FORM?  -> {name args} of each run of
#       RUNNER that `make -n -B FORM=full TARGETS` lists (name: the -out folder, or the
#       bench word)
#   ilma::records::check TEXT WANT  -> problems: the page's records against WANT
namespace eval ilma::records {
    variable canon [dict create]
    # the heading of the records' section on every page (its table follows it)
    variable heading "## The run these figures come from"
}

proc ilma::Sha {text} {
    lindex [exec sha256sum << $text] 0
}

# One line with its numbers at 12 significant digits. A number is a token: no letter,
# digit, _ or . right before or after it (net13, 10u and xm1 stay as they are).
proc ilma::Canon_line {l} {
    # a line of numbers alone (the noise samples: most of a record's text) the short way
    if {[regexp {^[-+0-9.eE ]+$} $l] && ![catch {lmap x $l {format %.12g $x}} n]} { return [join $n " "] }
    set out ""; set at 0
    foreach {m g} [regexp -all -inline -indices {(?:^|[^A-Za-z0-9_.$#@])([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?![A-Za-z0-9_.])} $l] {
        lassign $g a b
        append out [string range $l $at [expr {$a - 1}]] [format %.12g [string range $l $a $b]]
        set at [expr {$b + 1}]
    }
    append out [string range $l $at end]
}

# The canonical text of one file (memoized on its content, so that the noise samples
# several records share are read once in a process).
proc ilma::Canon_file {file {top {}}} {
    upvar #0 ::ilma::records::canon canon
    if {$top eq ""} { set top [root] }
    set raw [slurp $file]
    set key [list [Sha $raw] $top]
    if {[dict exists $canon $key]} { return [dict get $canon $key] }
    set map [list [file normalize $top] <root> [file normalize $::env(PDK_ROOT)] <pdk>]
    set out ""
    foreach l [split $raw \n] {
        set l [string trimright $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        append out [Canon_line [string map $map $l]] \n
    }
    dict set canon $key $out
    return $out
}

proc ilma::layout_print {dir script} {
    set mags [lsort [glob -nocomplain -directory $dir -type f *.mag]]
    if {![llength $mags]} { error "layout_print: no .mag file in $dir" }
    set mag ""
    foreach f $mags {
        append mag "== [file tail $f]\n" [regsub -all -line {^timestamp .*$} [slurp $f] ""]
    }
    # the script without its comment and blank lines: a comment changes no extraction
    set code [join [lmap l [split [slurp $script] \n] {
        expr {[regexp {^\s*(#|$)} $l] ? [continue] : [string trimright $l]}
    }] \n]
    list mag [Sha $mag] pex [Sha $code]
}

# top: the repository the run folder belongs to (default this one; a record made in
# another clone names its own, so that its folder becomes <root> alike)
proc ilma::deck_print {dir files {top {}}} {
    set t ""
    foreach f $files {
        set p [file join $dir $f]
        if {![file exists $p]} { error "deck_print: no $f in $dir" }
        append t "== $f\n" [Canon_file $p $top]
    }
    string range [Sha $t] 0 15
}

# The page's table rows (markdown), one a record, in the order given.
proc ilma::records::table {rows} {
    set t "| record | arguments | fingerprint |\n|---|---|---|\n"
    foreach r $rows {
        lassign $r name args print
        append t "| `$name` | `$args` | `$print` |\n"
    }
    return $t
}

# The fingerprint of a whole set of records: of their names and prints, sorted.
proc ilma::records::combined {rows} {
    set t ""
    foreach r [lsort -index 0 $rows] { append t "[lindex $r 0] [lindex $r 2]\n" }
    string range [ilma::Sha $t] 0 15
}

# The records table of a page's text, and its combined fingerprint line: a dict rows
# {{name args print} ...} combined PRINT ("" when the page has none).
proc ilma::records::parse {text} {
    variable heading
    set rows {}
    set text "\n$text"
    set i [string first "\n$heading\n" $text]
    set combined ""
    if {$i >= 0} {
        set sec [string range $text $i end]
        regexp {All records together: `([0-9a-f]+)`} $sec -> combined
        foreach l [split $sec \n] {
            if {[regexp {^\| `([^`]+)` \| `([^`]*)` \| `([0-9a-f]+)` \|$} $l -> n a p]} { lappend rows [list $n $a $p] }
        }
    }
    dict create rows $rows combined $combined
}

# The section a page carries: which run, how to check it, the combined fingerprint and
# the table (folded when fold is 1). what: a sentence naming the command that made the
# records.
proc ilma::records::section {rows what {fold 0}} {
    variable heading
    set t "$heading\n\n$what Each record's fingerprint is that of what it simulated: its\
    deck with the netlist (on the extraction, the layout the extraction was made from),\
    the model files it loaded and its noise samples (`ilma::deck_print`: comments and\
    folder prefixes left out, numbers to 12 digits).\
    A test rebuilds every fingerprint from the committed sources without simulating\
    (the runner's deck-only mode) and fails when one differs or when `make` would run\
    other records: then this page is stale and its command must run again.\n\n"
    append t "All records together: `[combined $rows]`.\n\n"
    # a long table folded (GitHub shows it on a click)
    if {$fold} { append t "<details><summary>the [llength $rows] records</summary>\n\n" }
    append t [table $rows]
    if {$fold} { append t "\n</details>\n" }
    return $t
}

# The runs of RUNNER (a script path, e.g. loop/beh_run.tcl) that `make -n -B FORM=FORM
# TARGETS` lists (FORM full by default), each {name args}: name the -out folder (args
# without it) or, for a runner without -out, the arguments themselves.
proc ilma::records::make_runs {targets runner {form full}} {
    set here [pwd]
    cd [ilma::root]
    # a make above (make test) passes its flags and FORM down through the environment
    set rc [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u FORM make --no-print-directory -n -B FORM=$form {*}$targets 2>@1} out]
    cd $here
    if {$rc} { error "make -n -B FORM=$form $targets: [lindex [split $out \n] end]" }
    set runs {}
    foreach l [split $out \n] {
        if {![regexp "^tclsh [string map {. \\.} $runner] (.*)$" $l -> a]} continue
        # the runner's other modes (-compare, -summary ...) take one folder
        if {[regexp {^-(compare|summary|bench|decks) } $a]} continue
        set i [lsearch -exact $a -out]
        if {$i >= 0} {
            lappend runs [list [lindex $a $i+1] [join [lreplace $a $i $i+1] " "]]
        } else {
            lappend runs [list $a $a]
        }
    }
    return $runs
}

# The problems of a page's records against want ({name args print} each, what the
# page's command would run now and what each simulates): a record missing, one too many,
# other arguments, another fingerprint, or a combined fingerprint that is not the
# table's. Empty when the page is current.
proc ilma::records::check {text want} {
    variable heading
    set have [parse $text]
    set rows [dict get $have rows]
    if {![llength $rows]} { return [list "no records table (\"$heading\") on the page"] }
    set out {}
    set h [dict create]
    foreach r $rows { dict set h [lindex $r 0] $r }
    set w [dict create]
    foreach r $want { dict set w [lindex $r 0] $r }
    dict for {n r} $w {
        if {![dict exists $h $n]} { lappend out "record $n: not on the page (make would run it: [lindex $r 1])"; continue }
        lassign [dict get $h $n] - a p
        if {$a ne [lindex $r 1]} { lappend out "record $n: the page ran \"$a\", make would run \"[lindex $r 1]\""; continue }
        if {$p ne [lindex $r 2]} { lappend out "record $n: fingerprint $p on the page, [lindex $r 2] from the committed sources" }
    }
    dict for {n r} $h {
        if {![dict exists $w $n]} { lappend out "record $n: on the page, but make runs no such record now" }
    }
    if {[dict get $have combined] ne [combined $rows]} {
        lappend out "the combined fingerprint [dict get $have combined] is not the table's [combined $rows]"
    }
    return $out
}
