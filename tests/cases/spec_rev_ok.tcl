# Every revision at the edge of the rule, each with its written reason: loosened by
# exactly 6 dB, 10 degrees and a factor 2 either way, and one tightened beyond 2x
# (tightening is free).
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense min brief 70 limit 64
    kind binding block m corners {tt} views {pex} rev 1 reason "kT/C with 4 pF: 64 dB"}
row thd {quantity "THD" unit dBc sense max brief -80 limit -74
    kind stretch block m corners {tt} views {pex} rev 1 reason "slew-limited at -6 dBFS"}
row pm {quantity "phase margin" unit deg sense min brief 60 limit 50
    kind binding block ota corners {tt} views {sch} rev 1 reason "two-pole estimate"}
row cur {quantity "current" unit uA sense max brief 250 limit 500
    kind binding block m corners {tt} views {sch} rev 1 reason "gm/ID 12 at 1.28 MHz settling"}
row area {quantity "area" unit mm2 sense max brief 0.2 limit 0.01
    kind binding block m corners {tt} views {pex} rev 1 reason "tightened: caps only 0.01 mm2"}
row gbw {quantity "GBW" unit MHz sense min brief 20 limit 10
    kind binding block ota corners {tt} views {sch} rev 1 reason "settling to 0.1 % in half a period"}
