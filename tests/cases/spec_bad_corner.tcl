# Must be refused: a row requiring a corner the table does not declare
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense min brief 70 limit 70
    kind binding block m corners {tt ss} views {pex} rev 0 reason ""}
