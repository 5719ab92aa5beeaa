# Device tables of the SG13G2 3.3 V devices (gm/ID characterization)

<!-- devices/README.md is written by devices/readme.tcl from this template, the tables
     and their checks (make devices-readme); edit devices/readme.in, not README.md. -->

The operating point of `sg13_hv_nmos` and `sg13_hv_pmos` over drain-current density,
at four lengths, at every MOS corner of the kit's `cornerMOShv.lib` and at -40, 27 and
85 C: 30 CSV files a designer sizes with by gm/ID, without running a simulator. The
method is the course notes' (`../shared/references/000_9ddbcd8ee5d21a49.txt` beside the
project), redone in Tcl and ngspice; every table is held against independent
simulations at its own corner and temperature (`tests/test_devices.tcl`).

| file | corner | temperature |
|---|---|---|
| `sg13_hv_nmos.csv`, `sg13_hv_pmos.csv` | `mos_tt` | 27 C |
| `corners/<device>_<corner>_<T>C.csv`, e.g. `corners/sg13_hv_pmos_mos_ss_85C.csv` | `mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs` | -40, 27, 85 C |

`mos_sf` is the slow nmos with the fast pmos, `mos_fs` the other way round. The
specification's corners (`spec/spec.tcl`) are made of these sections and temperatures,
and a test holds the two lists together.

## Pictures

All at `mos_tt`, 27 C, |Vds| = 1.1 V, W = 5 um, one curve per length; nmos on the left,
pmos on the right. Density is Id/W in uA/um on a log axis.

![gm/ID against density](plots/gmid_density.svg)

![fT against density](plots/ft_density.svg)

![gm/gds against density](plots/gmgds_density.svg)

![Id against Vgs](plots/id_vgs.svg)

![Vgs against density](plots/vgs_density.svg)

![gm/W against density](plots/gmw_density.svg)

![Cgg/(W L) against density](plots/cggwl_density.svg)

![Cjd/W and Cjs/W against density](plots/cj_density.svg)

Threshold against length, at 1 uA/um, every corner at 27 C and tt at -40 and 85 C:

![Vth against L](plots/vth_l.svg)

What moves with the corner and the temperature, at 2 x the minimum length (nmos
0.9 um, pmos 0.8 um):

![gm/ID over corners and temperatures](plots/corners_gmid.svg)

![fT over corners and temperatures](plots/corners_ft.svg)

![gm/gds over corners and temperatures](plots/corners_gmgds.svg)

`devices/plot.tcl` draws them with gnuplot from the tables (`make plots`).

## Key figures

Interpolated in log density between the two neighbouring table points, at the typical
corner and at the two extremes a circuit must survive (slow and hot, fast and cold). Vth
is PSP's `vth` at 1 uA/um and |Vds| = 1.1 V. `lin` marks a figure taken next to a point
where 1.1 V is below Vdsat; `-` a density the device cannot reach at |Vgs| <= 3.3 V.

**sg13_hv_nmos**

| L (um) | corner | Vth (V) | 1 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) | 10 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | mos_tt 27 C | 0.616 | 0.659 | 17.4 | 46 | 1.73 | 0.862 | 7.4 | 41 | 6.19 |
| 0.45 | mos_ss 85 C | 0.655 | 0.696 | 14.8 | 46 | 1.53 | 0.933 | 6.3 | 40 | 5.48 |
| 0.45 | mos_ff -40 C | 0.574 | 0.619 | 21.1 | 46 | 1.99 | 0.788 | 8.9 | 42 | 7.11 |
| 0.90 | mos_tt 27 C | 0.619 | 0.730 | 12.4 | 103 | 0.659 | 1.031 | 4.9 | 79 | 2.3 |
| 0.90 | mos_ss 85 C | 0.625 | 0.742 | 10.8 | 104 | 0.598 | 1.089 | 4.2 | 72 | 2.04 |
| 0.90 | mos_ff -40 C | 0.606 | 0.715 | 14.4 | 102 | 0.723 | 0.973 | 5.8 | 85 | 2.62 |
| 1.80 | mos_tt 27 C | 0.590 | 0.781 | 9.0 | 183 | 0.25 | 1.203 | 3.5 | 127 | 0.877 |
| 1.80 | mos_ss 85 C | 0.589 | 0.794 | 7.9 | 183 | 0.228 | 1.283 | 2.9 | 107 | 0.77 |
| 1.80 | mos_ff -40 C | 0.584 | 0.765 | 10.3 | 180 | 0.271 | 1.127 | 4.1 | 145 | 1.01 |
| 4.50 | mos_tt 27 C | 0.568 | 0.896 | 6.1 | 380 | 0.0686 | 1.538 | 2.2 | 167 | 0.234 |
| 4.50 | mos_ss 85 C | 0.565 | 0.924 | 5.3 | 372 | 0.0623 | 1.678 | 1.8 | 79 | 0.199 |
| 4.50 | mos_ff -40 C | 0.565 | 0.868 | 7.0 | 384 | 0.0752 | 1.408 | 2.7 | 284 | 0.279 |

**sg13_hv_pmos**

| L (um) | corner | Vth (V) | 1 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) | 10 uA/um: Vgs (V) | gm/ID (1/V) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.40 | mos_tt 27 C | 0.606 | 0.725 | 10.7 | 138 | 1.22 | 1.081 | 4.0 | 84 | 4.14 |
| 0.40 | mos_ss 85 C | 0.624 | 0.740 | 9.5 | 135 | 1.14 | 1.138 | 3.6 | 72 | 3.82 |
| 0.40 | mos_ff -40 C | 0.583 | 0.705 | 12.2 | 141 | 1.31 | 1.021 | 4.6 | 96 | 4.5 |
| 0.80 | mos_tt 27 C | 0.663 | 0.849 | 8.0 | 507 | 0.468 | 1.362 | 2.7 | 124 | 1.45 |
| 0.80 | mos_ss 85 C | 0.660 | 0.859 | 7.0 | 469 | 0.425 | 1.446 | 2.3 | 86 | 1.3 |
| 0.80 | mos_ff -40 C | 0.663 | 0.835 | 9.3 | 549 | 0.523 | 1.274 | 3.1 | 176 | 1.64 |
| 1.60 | mos_tt 27 C | 0.682 | 0.975 | 5.7 | 902 | 0.169 | 1.723 | 1.8 | 87 | 0.493 |
| 1.60 | mos_ss 85 C | 0.672 | 0.999 | 5.0 | 789 | 0.153 | 1.859 | 1.5 | 46 | 0.437 |
| 1.60 | mos_ff -40 C | 0.688 | 0.946 | 6.8 | 1047 | 0.192 | 1.582 | 2.1 | 157 | 0.562 |
| 4.00 | mos_tt 27 C | 0.691 | 1.195 | 3.6 | 943 | 0.0426 | 2.468 | 0.9 | 5 lin | 0.0947 |
| 4.00 | mos_ss 85 C | 0.679 | 1.249 | 3.2 | 791 | 0.0385 | 2.751 | 0.7 | 2 lin | 0.0706 |
| 4.00 | mos_ff -40 C | 0.700 | 1.136 | 4.3 | 1152 | 0.0483 | 2.208 | 1.1 | 18 | 0.122 |

## Looking a value up from Tcl

    lappend auto_path tcl; package require ilma      ;# from the repository root
    # by gm/ID: W per current, Vgs, fT, gm/gds ... at a length, corner and temperature
    set d [ilma::table::lookup sg13_hv_nmos 0.9e-6 12 -corner mos_ss -temp 85]
    dict get $d density      ;# Id/W in A/m (= uA/um): W = Id / density
    dict get $d Vgs
    # by density: what a device of fixed W, L and current becomes at another corner
    set d [ilma::table::at_density sg13_hv_pmos 0.8e-6 0.566 -corner mos_ff -temp -40]
    dict get $d gmid
    ilma::table::range sg13_hv_nmos 1.8e-6 -corner mos_ff -temp -40   ;# gm/ID a lookup accepts
    ilma::table::corners ;# mos_tt mos_ss mos_ff mos_sf mos_fs
    ilma::table::temps   ;# -40 27 85

Options: `-corner` one of `ilma::table::corners` (default `mos_tt`), `-temp` in C
(default 27); a temperature between two table temperatures is interpolated linearly in
T, one outside -40..85 C is refused. A lookup returns a dict: `density` (Id/W), `gmid`,
`gm_W`, `Vgs`, `Vth`, `Vds`, `gm_gds`, `fT`, `Cgg_W`, `Cgs_W`, `Csg_W`, `Cgd_W`,
`Cdg_W`, `Cjd_W`, `Cjs_W` (F/m; 1e-9 F/m = 1 fF/um), `gmb_gm`, `region` (of the nearer
table point), `Lsrc` (the table lengths used), `corner`, `temp`.

`lookup` interpolates on gm/ID, which falls monotonically with density (checked when a
table is loaded): density, fT, gm/gds, gm/W and the capacitances in log, voltages and
gmb/gm linearly. Only saturated points serve it; a gm/ID outside their range is an
error that names the range. An L between two table lengths is interpolated in log L at
the same gm/ID (both lengths must reach it); an L outside the table is an error.
`at_density` interpolates in log density and also serves `lin` points, so that a device
that leaves saturation at a corner is seen, not refused. The OTA's sizing report
(`ota/ota_sizing.md`) uses it to give each device's gm/ID and Vds margin at ss 85 C and
ff -40 C before any simulation.

A mistake comes back as one line: an unknown corner or device lists the valid names, a
damaged table names the file, the line and the column.

## How the tables were made, and why

| | |
|---|---|
| models | `cornerMOShv.lib` sections `mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs`; `.temp` -40, 27, 85; ngspice 45 with the kit's PSP103 OSDI |
| devices | `sg13_hv_nmos`, `sg13_hv_pmos` (kit subcircuits) |
| W | 5 um, one finger (`ng=1`; the kit subcircuit then sets AS = AD = W x 0.34 um) |
| L | 1, 2, 4, 10 x the kit minimum: nmos 0.45, 0.9, 1.8, 4.5 um; pmos 0.40, 0.8, 1.6, 4.0 um |
| \|Vds\| | 1.1 V |
| Vsb | 0 |
| density Id/W | 15 nA/um .. 150 uA/um, ten points a decade: 15 nA/um x 10^(k/10), k = 0..40 (41 points) |

**Minimum lengths.** The KLayout rule deck of the kit: Gat.a3, min. GatPoly width for
the channel of a 3.3 V NFET = 0.45 um; Gat.a4, 3.3 V PFET = 0.40 um. The model
subcircuits' default `l` (0.34/0.28 um) is below these, so every instance passes `l`.
All lengths are inside the models' range (L up to 10 um).

**W.** 5 um is inside the models' W range (0.3..10 um) with margin at both ends and is
the finger width the OTA is drawn with, so the per-width junction capacitances (which
depend on the diffusion geometry of a finger) carry over. Cjd/W and Cjs/W are for
single-finger diffusions (a shared inner diffusion of a multi-finger device has less per
W). Narrow devices (W near 0.3 um) are not characterized here.

**Why |Vds| = 1.1 V.** The course notes characterize at 0.4 V of a 1.2 V supply, VDD/3;
the same ratio at 3.3 V is 1.1 V. It is also where the devices of a 3.3 V folded-cascode
stack sit (four devices and the output swing share 3.3 V), it is above Vdsat for every
overdrive an OTA here would use, so gds is a saturation gds, and it errs on the side of
more gds (less gain) than VDD/2 would. gm/ID, Vgs and the capacitances hardly move with
Vds in saturation; gm/gds does, and more at long L and high density. Measured with the
same bench at tt, 27 C:

| point | gm/gds at 0.8 V | at 1.1 V (table) | at 1.65 V |
|---|---|---|---|
| nmos 0.45 um, 0.95 uA/um (gm/ID 17.7) | 44.5 | 45.8 | 47.1 |
| nmos 1.8 um, 0.95 uA/um (gm/ID 9.2) | 151 | 184 | 226 |
| nmos 4.5 um, 0.95 uA/um (gm/ID 6.2) | 287 | 382 | 520 |
| pmos 0.8 um, 0.95 uA/um (gm/ID 8.1) | 415 | 514 | 617 |
| pmos 1.6 um, 0.95 uA/um (gm/ID 5.9) | 661 | 926 | 1322 |

A device that will sit at another Vds should have its gain checked in its bench, not
only here.

**Method.** One ngspice process per device, corner and temperature (30 in all, run side
by side by `make -j`), one bench per length, one `.dc` sweep for all: a dummy source
`Vk` steps k = 0..40 and a B source drives the gate node with W x 15 nA/um x 10^(k/10).
An F source copies the drain current (measured by a 0 V source in the drain) out of the
gate node, so the only DC solution is the one where Id equals the forced current,
whatever Vgs that needs; Vds is a fixed source. A B-source clamp sinks current from the
gate above |Vg| = 3.5 V: without it a point the device cannot reach can converge to a
false huge-Vgs solution; with it such a point settles visibly above 3.3 V. The
operating-point outputs of the PSP instance (`@n.xm1.nsg13_hv_nmos[gm]` and so on) are
saved over the sweep and written with `wrdata`. The pmos bench is the nmos bench
mirrored below ground (source and bulk at 0, drain at -1.1 V, gate negative), so
Vsb = 0 for both. `char.tcl` refuses (error) a point where the drain current is not the
forced one by more than 0.01 %: that would be a broken bench, not a property of the
device.

## Columns

`W,L,Id,Vgs,Vds,Vth,gm,gds,Cgg,Cgs,Csg,Cgd,Cdg,Cjd,Cjs,gmb,region` (exactly these, the
columns line first, no comment lines). SI units: m, A, V, S, F. **pmos values are
magnitudes** (|Id|, |Vgs|, |Vds|, |Vth|; PSP reports the pmos gm, gds, gmb, capacitances
and vth positive already), so one set of formulas serves both devices.

| column | unit | what |
|---|---|---|
| W, L | m | drawn width and length |
| Id | A | drain current (PSP `ids`); equals the forced W x density to 1e-4 |
| Vgs, Vds | V | gate-source and drain-source voltage (magnitudes) |
| Vth | V | PSP `vth` at this bias, so at Vds = 1.1 V (DIBL included) and Vsb = 0 |
| gm, gds, gmb | S | PSP small-signal conductances |
| Cgg | F | **cgg + cgsol + cgdol + lp_cgbov**: PSP's cgg is intrinsic only; the overlaps and the kit's gate-bulk overlap are separate outputs. This total is the gate capacitance that loads a stage and sets fT; intrinsic cgg alone gives fT about 2x high (a planted fault the checks catch). |
| Cgs | F | cgs + cgsol (intrinsic plus gate-source overlap) |
| Csg | F | csg + cgsol |
| Cgd | F | cgd + cgdol (intrinsic cgd is near zero, even slightly negative, in saturation) |
| Cdg | F | cdg + cgdol |
| Cjd, Cjs | F | drain and source junction capacitance (PSP JUNCAP2 `cjd`, `cjs`) at Vdb = 1.1 V, Vsb = 0 |
| region | - | see below |

Derived quantities (the plots, the lookup): density Id/W, gm/ID, gm/W, gm/gds,
fT = gm/(2 pi Cgg), Cgg/(W L), Cjd/W, Cjs/W; Vth against L.

## region

| word | meaning |
|---|---|
| `sat-wi` | saturated (PSP `vsat` = Vds - Vdsat > 0), weak inversion: gm/ID > 20 /V |
| `sat-mi` | saturated, moderate inversion: 7 /V <= gm/ID <= 20 /V |
| `sat-si` | saturated, strong inversion: gm/ID < 7 /V |
| `lin` | Vds = 1.1 V is below Vdsat: the values are simulated and valid, but not a bias an amplifier uses |
| `unreach` | the density needs \|Vgs\| > 3.3 V |

The inversion bands are a label, fixed in gm/ID and the same for both devices and every
corner and temperature: the weak-inversion plateau at 27 C is about 28 /V (nmos) and 25 /V (pmos)
(gm/ID at 15 nA/um and L min, tt), i.e. 1/(n UT), and 20 /V and 7 /V are roughly 75 % and 25 % of it (an
inversion coefficient of about 0.5 and 10). The plateau rises as the temperature falls
(UT = kT/q), so at -40 C more low-density points are `sat-wi`. The PSP model has no
region output; `vsat` decides `sat`/`lin`.

**Unreachable points** keep W, L, Vds and, in Id, the *requested* current W x density;
every other column is empty and region is `unreach`. They are never written as if valid,
and the lookup refuses them. Per length, the first density that needs |Vgs| > 3.3 V
(`char.tcl` prints the largest reachable density of each run; a test holds the marking
against an independent device at |Vgs| = 3.3 V):

| device | L (um) | mos_tt 27 C | mos_ss 85 C | mos_ss -40 C | mos_ff -40 C | mos_ff 85 C |
|---|---|---|---|---|---|---|
| sg13_hv_nmos | 0.45 | none | none | none | none | none |
| sg13_hv_nmos | 0.90 | none | none | none | none | none |
| sg13_hv_nmos | 1.80 | from 150 uA/um (1) | from 119 uA/um (2) | none | none | from 150 uA/um (1) |
| sg13_hv_nmos | 4.50 | from 75.2 uA/um (4) | from 47.4 uA/um (6) | from 94.6 uA/um (3) | from 119 uA/um (2) | from 59.7 uA/um (5) |
| sg13_hv_pmos | 0.40 | none | from 150 uA/um (1) | from 150 uA/um (1) | none | none |
| sg13_hv_pmos | 0.80 | from 94.6 uA/um (3) | from 75.2 uA/um (4) | from 94.6 uA/um (3) | from 119 uA/um (2) | from 94.6 uA/um (3) |
| sg13_hv_pmos | 1.60 | from 47.4 uA/um (6) | from 37.7 uA/um (7) | from 47.4 uA/um (6) | from 59.7 uA/um (5) | from 47.4 uA/um (6) |
| sg13_hv_pmos | 4.00 | from 18.9 uA/um (10) | from 15 uA/um (11) | from 18.9 uA/um (10) | from 23.8 uA/um (9) | from 18.9 uA/um (10) |

The skewed corners and the other temperatures are marked in their own files.

At the longer lengths the densities just below these limits are `lin`. At 15 nA/um the
long devices are not yet in weak inversion (at tt 27 C, nmos 4.5 um: gm/ID 22.9 /V; pmos 4 um: gm/ID 18.1 /V): a higher gm/ID at those
lengths is outside the table and the lookup refuses it.

The nmos threshold is about flat from 0.45 to 0.9 um and falls from there on (reverse
short-channel effect of the halo implant); the pmos threshold rises with L. At a fixed
density the five MOS corners give nearly the same gm/ID, fT and gm/gds (they differ in
the Vgs it takes); the temperature moves them much more: at 15 nA/um the weak-inversion
gm/ID of the nmos at 0.9 um is 36.6 /V at -40 C, 28.2 /V at 27 C, 23.2 /V at 85 C.

## Checks (tests/test_devices.tcl, devices/check.tcl)

Every one of the 30 tables, at the corner and temperature it claims:

- columns exactly as above, 41 densities x 4 lengths, L = 1, 2, 4, 10 x the minimum of
  the device it claims to be, region words, unreachable points empty, every valid
  |Vgs| <= 3.3 V;
- Id, gm, gds and gmb against finite differences of Id from an independent `.dc` with
  the gate driven by a voltage at the table's Vgs (+-1 mV gate and bulk, +-10 mV drain),
  at six points per table, 180 over the 30 tables:
  L min at 0.15, 1.5 and 15 uA/um; 2 x L min at 1.5 uA/um; 10 x L min at 0.15 and 1.5 uA/um.
  The largest difference: Id 0.0027 %, gm 0.01 %, gds 0.012 %, gmb 0.0016 %;
  the tolerances (0.2 %, 1 %, 2 %, 2 %) catch a factor of 2, a swapped sign, another corner or
  another temperature;
- a point is `unreach` exactly when its density exceeds what an independent device at
  |Vgs| = 3.3 V carries;
- Cgg against the gate's AC current at 1 MHz, and fT against the unity current-gain
  crossover of an `.ac` run (gate biased through a 1 MH inductor, AC current into the
  gate, drain shorted for AC), at every length at each density of
  0.015, 0.15, 1.5, 15 and 150 uA/um
  that the length reaches (`lin` points included, `unreach` ones left out), 524
  points over the 30 tables. Cgg agrees to 0.00044 % at worst, which confirms the
  overlap sum (tolerance 1 %). The table's gm/(2 pi Cgg) sits
  1.0..11.8 % under the crossover over these 524 points (least under at pmos 1.6 um at 0.015 uA/um, mos_ss 85 C; most at nmos 1.8 um at 150 uA/um, mos_fs 27 C):
  the drain current also carries the feed-through through Cdg, so it must lie within
  0.85..1.005 of the crossover; gm/(2 pi sqrt(Cgg^2 - Cdg^2)) from the same table agrees
  with the crossover to 0.43 % at worst, at nmos 0.45 um at 150 uA/um, mos_ff -40 C (tolerance 2 %).

These figures are what the checks measure when the page is written (`make
devices-readme` runs them); a test holds them against the checks' own run.

Each check is shown to fail on a table just past its tolerance (gm, gds, gmb, Cgg scaled
by 1.25 x the tolerance, each side) and to pass just inside (0.5 x), and to catch the
slips it exists for: gm doubled; Cgg without its overlaps (planted in the generator);
the nmos file checked as the pmos one and back; the ss table where ff should be, and
back, and sf for fs; 85 C where -40 C should be, and back, and 27 C for 85 C. Without a
simulator, the corners keep their physical order (at 0.47 uA/um Vgs of ss > tt > ff, the
skewed corners on their sides; at 15 nA/um Vgs and gm/ID fall as the temperature rises).
The tables' corners are the kit's MOS sections and the specification's; the committed
CSVs equal what `char.tcl` writes now; the lookup returns a table point at a table
gm/ID or density, interpolates between neighbours (in gm/ID, L, density and T), and
refuses what lies outside; a damaged row names its file, line and column; `PDK=nokit` is
reported `nokit`, and nothing is written.

## Rebuild

    make tables          # the 30 tables, one ngspice process each, side by side (make -j);
                         # prints the time they took: about 3 s of one core in all
    make plots           # devices/plots/*.svg (gnuplot, driven by devices/plot.tcl)
    make devices-readme  # this page, from devices/readme.in, the tables and their checks
                         # (it runs the checks: about 12 s of one core)
    make tables-check    # tclsh tests/run.tcl tests/test_devices.tcl

They need `PDK=ihp-sg13g2` (`devices/devices.mk` exports it; any other kit, such as the
machine's own default, is refused with `nokit`, exit code 2, and nothing is written) and
`PDK_ROOT` (default `/opt/pdk`). Decks, logs and raw data go to `build/run/devtab_*`,
never into the source tree.
