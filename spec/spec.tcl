# ILMA specification table: the one file that holds every row of the brief's table.
# Read by tcl/ilma/spec.tcl. Each row: the brief's figure (never edited), the limit in
# force, a revision count and its written reason. No limit is ever eased: the checker
# refuses a limit looser than the brief's figure, whatever the brief allows its first
# milestone; a row may only be made stricter (rev 1, decision tightened, a reason). A row
# that analysis and three recorded attempts show out of reach names their committed
# reports (`attempts`) and still stands in the not-met list with its best figure.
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

# The first milestone (2026-12-16): the decision on every row, with its hand
# analysis. The numbers quoted are the loop's, in loop/loop_note.md and loop_sizes.csv,
# which loop/loop_size.tcl writes from the reference loop; after this milestone no limit
# changes again.
milestone M1

# Behavioural-view parameters: a row without a bench record behind it stands in the
# not-met list until its bench exists.
parameters loop/beh_params.csv

# The brief's checklist: every requirement, cell, bench, view, acceptance line, fault and
# hand-over view with the evidence that marks it built; what is not built stands in the
# not-met list.
checklist spec/brief_items.tcl

row sndr_peak {quantity "peak SNDR in 10 kHz" unit dB sense min brief 70 limit 70
    kind binding block modulator corners {tt ss_hot ff_cold} views {pex} rev 0 reason ""
    decision confirmed analysis "The reference loop with the designed capacitors (NTF zeros
    at +-pi/(OSR sqrt 3) by the resonator) peaks at 73.5 dB SQNR near -5 dBFS (the mean of
    three neighbouring amplitudes). The noise budget (kT/C of Cs1 = 7 units, 172 fF, at 85 C
    and the smallest MIM corner; an OTA 1/f allowance of 42 uVrms; OTA thermal; the second
    integrator: 75 uVrms in all) leaves 73.2 dB with every allowance used, 3.2 dB above the
    row: met with margin, nothing to revise."}
row dr {quantity "dynamic range" unit dB sense min brief 74 limit 74
    kind binding block modulator corners {tt ss_hot ff_cold} views {pex} rev 0 reason ""
    decision confirmed analysis "The ideal loop's slope-1 fit crosses 0 dB SQNR 82 dB below
    full scale (full scale +-VDD differential, references VDD and VSS); the budget's
    thermal and 1/f noise (75 uVrms in band) brings it to 81.3 dB, 7 dB above the row."}
row ota_gain {quantity "OTA DC gain: minimum incremental gain dVout/dVin over the integrator output swing +-gain_swing (loop/loop_sizes.csv), differential"
    unit dB sense min brief 60 limit 60
    kind binding block ota corners {tt ss_hot ff_cold} views {sch pex} rev 0 reason ""
    decision confirmed analysis "Redefined as the gain an integrator sees: the least
    incremental gain over +-gain_swing (the largest state up to the peak amplitude + 25 %),
    at every corner and Monte Carlo sample. The loop scaled so that x1 uses two thirds of
    that swing needs far less: with both OTAs' gain falling 12 dB from the centre to the
    swing's ends, THD at -6 dBFS stays at the ideal loop's own -84..-85 dBc (single-bit
    harmonics) down to a 40 dB minimum (loop_note.md), and leak at 60 dB costs under 0.1 dB
    of SQNR. The same reference loop scaled like Boser-Wooley (b1 = 0.5, states at the
    swing's edge) reads -80 dBc at 40 dB and -85.7 dBc at 60 dB: the swing a loop uses, not
    the gain, decides the distortion. 60 dB is kept: ample for the loop, and the cascode
    fault (gain at the kit's minimum L) must fall below it."}
row ota_pm {quantity "OTA phase margin" unit deg sense min brief 60 limit 60
    kind binding block ota corners {tt ss_hot ff_cold} views {sch pex} rev 0 reason ""
    decision confirmed analysis "Each OTA settles linearly in phi2 with feedback factor 0.88
    (first) and 0.64 (second) to 0.1 % in t_settle = 361 ns. At 60 degrees the closed-loop
    step overshoots under 10 % and reaches 0.1 % within about 1.2 times the single-pole
    time; at 50 degrees ringing lengthens that by a third. Kept at 60."}
row i_analog {quantity "analog current at 3.3 V" unit uA sense max brief 250 limit 250
    kind binding block modulator corners {tt ss_hot ff_cold} views {sch pex} rev 0 reason ""
    decision confirmed analysis "The loop asks each OTA for under 5 uS of gm and under 0.5 uA of
    slew current (loop_note.md): the OTAs' current is set by their 1/f noise and bias, about
    10 uA each; comparator and clocks at 1.28 MHz switch a few hundred fF (C V f, about 2 uA).
    The design goal is 40 uA; the row's 250 uA stands as the brief's."}
row area {quantity "area" unit mm2 sense max brief 0.2 limit 0.2
    kind binding block modulator corners {tt} views {pex} rev 0 reason ""
    decision confirmed analysis "The capacitors are 2 x 103 units of a 4 um MIM square, about
    0.008 mm2 with spacing and dummies; two OTAs, comparator, clocks and switches add about
    0.03 mm2. The brief's 0.2 mm2 is kept."}

# Stretch rows: measured and printed, never gate.
row sndr_stretch {quantity "peak SNDR in 10 kHz (stretch)" unit dB sense min brief 78 limit 78
    kind stretch block modulator corners {tt} views {pex} rev 0 reason ""
    decision stretch analysis "Beyond any single-bit second-order loop at OSR 64 (the ideal
    peak is 74 dB): printed for the next release's third-order loop."}
row thd {quantity "THD at -6 dBFS" unit dBc sense max brief -80 limit -80
    kind stretch block modulator corners {tt} views {pex} rev 0 reason ""
    decision stretch analysis "The ideal loop reads -84..-85 dBc (its single-bit harmonics);
    the OTA gain row keeps the gain's share negligible."}
row psrr_1k {quantity "PSRR at 1 kHz" unit dB sense min brief {} limit {}
    kind stretch block modulator corners {tt} views {sch} rev 0 reason "the brief names the row without a figure: measured and printed only"
    decision stretch analysis "With VDD and VSS as references the modulator is ratiometric
    for a bridge excited from VDD; PSRR is measured on the OTA and printed."}
