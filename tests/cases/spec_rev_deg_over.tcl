# Must be refused: phase margin loosened by 10.01 degrees
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row pm {quantity "phase margin" unit deg sense min brief 60 limit 49.99
    kind binding block ota corners {tt} views {sch} rev 1 reason "hand analysis"}
