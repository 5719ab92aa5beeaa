# ILMA specification table: the one file that holds every row of the brief's table.
# Read by tcl/ilma/spec.tcl. Each row: the brief's figure (never edited), the limit in
# force, a revision count and its written reason. A limit may change once, from hand
# analysis, by a factor of 2 at most (6 dB, 10 degrees of phase margin).
#
# release: "none" until the first release is cut; from then on a binding miss fails CI.
release none

# Corners: MOS section of cornerMOShv.lib paired with the CAP section of cornerCAP.lib
# that moves the same way (slow transistors with the largest MIM capacitance, fast with
# the smallest), so each extreme corner is the worst case for settling or stability.
# Temperatures span the industrial range of a bridge-sensor front end.
corner tt      mos mos_tt cap cap_typ temp 27  vdd 3.3
corner ss_hot  mos mos_ss cap cap_wcs temp 85  vdd 3.3
corner ff_cold mos mos_ff cap cap_bcs temp -40 vdd 3.3
# The full form (make) adds the other temperature of each extreme and the skewed MOS
# corners; CI runs the short form, the three corners above.
corner ss_cold mos mos_ss cap cap_wcs temp -40 vdd 3.3 form full
corner ff_hot  mos mos_ff cap cap_bcs temp 85  vdd 3.3 form full
corner sf      mos mos_sf cap cap_typ temp 27  vdd 3.3 form full
corner fs      mos mos_fs cap cap_typ temp 27  vdd 3.3 form full

# Views a figure may be measured on; a record on any other view is refused.
view sch "transistor schematic"
view pex "Magic RC extraction of the layout"
view beh "Verilog-A behavioural view"
view mc  "Monte Carlo, worst sample at tt"

row sndr_peak {quantity "peak SNDR in 10 kHz" unit dB sense min brief 70 limit 70
    kind binding block modulator corners {tt ss_hot ff_cold} views {pex} rev 0 reason ""}
row dr {quantity "dynamic range" unit dB sense min brief 74 limit 74
    kind binding block modulator corners {tt ss_hot ff_cold} views {pex} rev 0 reason ""}
row ota_gain {quantity "OTA DC gain" unit dB sense min brief 60 limit 60
    kind binding block ota corners {tt ss_hot ff_cold} views {sch pex} rev 0 reason ""}
row ota_pm {quantity "OTA phase margin" unit deg sense min brief 60 limit 60
    kind binding block ota corners {tt ss_hot ff_cold} views {sch pex} rev 0 reason ""}
row i_analog {quantity "analog current at 3.3 V" unit uA sense max brief 250 limit 250
    kind binding block modulator corners {tt ss_hot ff_cold} views {sch} rev 0 reason ""}
row area {quantity "area" unit mm2 sense max brief 0.2 limit 0.2
    kind binding block modulator corners {tt} views {pex} rev 0 reason ""}

# Stretch rows: measured and printed, never gate.
row sndr_stretch {quantity "peak SNDR in 10 kHz (stretch)" unit dB sense min brief 78 limit 78
    kind stretch block modulator corners {tt} views {pex} rev 0 reason ""}
row thd {quantity "THD at -6 dBFS" unit dBc sense max brief -80 limit -80
    kind stretch block modulator corners {tt} views {pex} rev 0 reason ""}
row psrr_1k {quantity "PSRR at 1 kHz" unit dB sense min brief {} limit {}
    kind stretch block modulator corners {tt} views {sch} rev 0 reason "the brief names the row without a figure: measured and printed only"}
