# Must be refused: a linear min row loosened by more than 2x
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row gbw {quantity "GBW" unit MHz sense min brief 20 limit 9.99
    kind binding block ota corners {tt} views {sch} rev 1 reason "hand analysis"}
