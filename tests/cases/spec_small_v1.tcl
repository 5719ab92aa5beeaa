# spec_small.tcl after the first release: a binding miss must fail CI.
# row, and a corner no row requires (records there are extra, still judged).
release v1
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
corner ss mos mos_ss cap cap_wcs temp 85 vdd 3.3
corner ff mos mos_ff cap cap_bcs temp -40 vdd 3.3
view sch "schematic"
view pex "extracted"
row gain {quantity "gain" unit dB sense min brief 60 limit 60
    kind binding block ota corners {tt ss} views {sch} rev 0 reason ""}
row cur {quantity "current" unit uA sense max brief 250 limit 250
    kind binding block top corners {tt ss} views {sch} rev 0 reason ""}
row str {quantity "stretch gain" unit dB sense min brief 78 limit 78
    kind stretch block top corners {tt} views {sch} rev 0 reason ""}
