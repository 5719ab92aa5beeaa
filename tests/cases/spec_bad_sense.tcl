# Must be refused: a sense that is neither min nor max
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense atleast brief 70 limit 70
    kind binding block m corners {tt} views {pex} rev 0 reason ""}
