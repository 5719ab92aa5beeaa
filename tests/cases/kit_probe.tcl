# A test written for the kit test: it needs the kit (a run folder and one ngspice
# operating point of a 3.3 V nmos). Under a kit ILMA does not know it must report NOKIT.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require ilma
ilma::test "kit probe: one nmos operating point" {
    set d [ilma::rundir kit_probe_[pid]]
    ilma::write $d/op.cir "* probe\n.lib [ilma::models]/cornerMOShv.lib mos_tt\nVd d 0 1.65\nVg g 0 1.0\nXM1 d g 0 0 sg13_hv_nmos w=1u l=0.45u\n.control\nop\necho \"id \$&@n.xm1.nsg13_hv_nmos\[ids\]\" > res.txt\n.endc\n.end\n"
    ilma::spice $d op.cir
    set id [dict get [ilma::results $d/res.txt] id]
    file delete -force $d
    ilma::expect {$id > 1e-6 && $id < 1e-3} "Id = $id"
}
