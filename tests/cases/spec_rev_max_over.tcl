# Must be refused: a max row loosened by more than 2x
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row cur {quantity "current" unit uA sense max brief 250 limit 500.01
    kind binding block m corners {tt} views {sch} rev 1 reason "hand analysis"}
