# Must be refused: a dB limit loosened by 6.01 dB
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense min brief 70 limit 63.99
    kind binding block m corners {tt} views {pex} rev 1 reason "hand analysis"}
