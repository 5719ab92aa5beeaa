# Must be refused: a stricter limit without a reason
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense min brief 70 limit 73
    kind binding block m corners {tt} views {pex} rev 1 reason ""}
