# A table at its milestone: every row carries its decision and hand analysis, and names
# a parameter file whose rows without a bench record are pending.
release none
milestone M1
parameters tests/cases/spec_params.csv
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
corner ss mos mos_ss cap cap_wcs temp 85 vdd 3.3
view sch "schematic"
row gain {quantity "gain" unit dB sense min brief 60 limit 60
    kind binding block ota corners {tt ss} views {sch} rev 0 reason ""
    decision confirmed analysis "enough for the loop"}
row sndr {quantity "peak SNDR" unit dB sense min brief 70 limit 72
    kind binding block top corners {tt ss} views {sch} rev 1 reason "hand analysis: margin for the extraction"
    decision tightened analysis "the loop's noise budget leaves 73 dB"}
row str {quantity "stretch gain" unit dB sense min brief 78 limit 78
    kind stretch block top corners {tt} views {sch} rev 0 reason ""
    decision stretch analysis "next release"}
