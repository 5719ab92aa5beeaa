# Stricter limits in each sense, each with its written reason: accepted (a limit may
# only be made stricter than the brief's figure, never eased).
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr {quantity "SNDR" unit dB sense min brief 70 limit 72
    kind binding block m corners {tt} views {pex} rev 1 reason "margin for the extraction: 72 dB"}
row thd {quantity "THD" unit dBc sense max brief -80 limit -84
    kind stretch block m corners {tt} views {pex} rev 1 reason "the ideal loop's own -84 dBc"}
row pm {quantity "phase margin" unit deg sense min brief 60 limit 65
    kind binding block ota corners {tt} views {sch} rev 1 reason "settling without ringing"}
row cur {quantity "current" unit uA sense max brief 250 limit 100
    kind binding block m corners {tt} views {sch} rev 1 reason "battery budget"}
row area {quantity "area" unit mm2 sense max brief 0.2 limit 0.01
    kind binding block m corners {tt} views {pex} rev 1 reason "caps only 0.01 mm2"}
row gbw {quantity "GBW" unit MHz sense min brief 20 limit 40
    kind binding block ota corners {tt} views {sch} rev 1 reason "settling to 0.1 % in half a period"}
