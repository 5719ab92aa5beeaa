# Must be refused: a max dBc limit loosened by 6.01 dB
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row thd {quantity "THD" unit dBc sense max brief -80 limit -73.99
    kind stretch block m corners {tt} views {pex} rev 1 reason "hand analysis"}
