# RC extraction of the OTA layout (top cell ota with ota_core, ota_bias, ota_cmfb) with
# Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ota/ota_pex.tcl </dev/null
# The layout is always the flow's, build/ota (the one it drew and signed off): no setting
# chooses another. Environment: ILMA_RUN (scratch folder for the .ext/.sim/.res files,
# under build/run, default build/run/layout_pex), ILMA_PEX (output netlist, under build/,
# default build/ota/ota_pex.spice).
# The netlist's first line names what it was made from (`* layout_print mag SHA pex SHA`,
# ilma::layout_print of the .mag files read and of this script): a bench record on it is
# fingerprinted by that line (ota::pex_print_files), and the sign-off holds it against
# the layout in build/ota.
#
# The top is flattened into a scratch cell first: extresist works on one flat cell, the
# cells then need no port labels of their own, and the top's ports keep their order.
# The cells' own pin and net labels come along with their instance name in front
# (ota_core_0.f1), so the internal nets keep readable names; the top's labels (cmfb,
# vbn, ...) name the nets between the cells. One extract style per Magic process (a
# second style in the same process is where extresist has been seen to crash).

lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require ilma
# this script as Magic sourced it, read before the extraction changes the folder
set pex_script [file normalize [info script]]

proc pex_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# extresist counts every coupling capacitance of a net it splits as the net's load to the
# substrate as well (its delay estimate wants a node's whole load), and writes that load
# onto the net's resistor nodes (`rnode NAME R C x y type` in .res.ext). ext2spice then
# writes those beside the extraction's own capacitors: each coupling twice, once between
# its nets and once from each net to the substrate. On the OTA that was 2.27 pF of C
# cards where the extraction (.ext) holds 1.07 pF (outp 145.7 fF for 80.1 fF). The
# resistor nodes' capacitance set to 0 leaves each of the .ext's capacitances once: the
# net's own to the substrate and its couplings, on the net's node. The sign-off holds the
# result against an estimate from the layout (ota/pex_cap.py), which catches the double.
proc pex_rnode_caps_off {file} {
    set t [ilma::slurp $file]
    set n [regsub -all -line {^(rnode\s+"[^"]*"\s+\S+\s+)\S+} $t {\10} t]
    if {$n == 0} { error "no rnode line in $file: extresist wrote no resistor network" }
    ilma::write $file $t
}

proc pex_main {} {
    set lay [ilma::root build ota]
    set run [file normalize [pex_env ILMA_RUN [ilma::root build run layout_pex]]]
    set out [file normalize [pex_env ILMA_PEX [file join $lay ota_pex.spice]]]
    # the scratch folder is emptied first and the netlist overwritten: neither may reach
    # past build/ (a source, the layout folder, the repository itself)
    if {![string match [ilma::root build run]/?* $run]} { error "ILMA_RUN=$run: the scratch folder must lie under [ilma::root build run] (the extraction empties it first)" }
    if {![string match [ilma::root build]/?* $out]} { error "ILMA_PEX=$out: the netlist must go under [ilma::root build]" }
    set mag [file join $lay ota.mag]
    if {![file exists $mag]} { error "no layout at $mag (make build/ota/ota.gds first)" }
    file delete -force $run
    file mkdir $run
    # work on copies: extraction must never touch the layout folder. The print is of the
    # copies, the files Magic reads.
    foreach f [glob -directory $lay *.mag] { file copy $f $run }
    set print [ilma::layout_print $run $::pex_script]
    cd $run
    load ota
    select top cell
    flatten ota_flat
    load ota_flat
    # the flattened cell is saved under its own name in the scratch folder only
    save ota_flat
    select top cell
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do local
    extract all
    # extraction warnings come back as feedback areas; list them in the log
    set nfb [feedback count]
    puts "extract_warnings $nfb"
    for {set i 1} {$i <= $nfb} {incr i} {
        catch {puts "extract_warning: [feedback find $i]"}
    }
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    pex_rnode_caps_off ota_flat.res.ext
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -o ota_pex_raw.spice
    # the scratch cell's name back to the top's
    set raw [regsub -all -line {^(\.subckt|\.ends)\s+ota_flat\M} [ilma::slurp ota_pex_raw.spice] {\1 ota}]
    file mkdir [file dirname $out]
    ilma::write $out "* layout_print $print\n$raw"
    puts "pex_netlist $out"
}

# one line in Magic's log on a failure (exit 2 for nokit, 1 otherwise), as from tclsh
ilma::main ota_pex.tcl { ilma::kit; pex_main }
quit -noprompt
