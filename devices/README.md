# Device tables (gm/ID characterization)

`sg13_hv_nmos.csv` and `sg13_hv_pmos.csv` hold the operating point of the SG13G2 3.3 V
devices over drain-current density, at four lengths, for sizing by gm/ID
(brief item 1; the method of the course notes in `shared/references/000_9ddbcd8ee5d21a49.txt`,
redone in Tcl and ngspice). `devices/char.tcl` writes them; `tcl/ilma/table.tcl`
(`ilma::table`) is the lookup the sizing script uses.

## Rebuild and check

    make tables          # tclsh devices/char.tcl -out devices  (under a second)
    make tables-check    # tclsh tests/run.tcl tests/test_devices.tcl

Both need `PDK=ihp-sg13g2` (`devices/devices.mk` exports it; the machine's own
`PDK=sky130A` is refused with `nokit`, exit code 2, and nothing is written) and
`PDK_ROOT` (default `/opt/pdk`). Decks, logs and raw data go to
`build/run/devtab_*`, never into the source tree. The CSVs are committed; the check
target fails when they differ from what `char.tcl` writes now.

## Conditions

| | |
|---|---|
| models | `cornerMOShv.lib mos_tt`, 27 C, ngspice 45 with the kit's PSP103 OSDI |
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
the finger width the OTA is drawn with, so the per-width junction capacitances
(which depend on the diffusion geometry of a finger) carry over. Cjd/W and Cjs/W are
for single-finger diffusions (a shared inner diffusion of a multi-finger device has
less per W). Narrow devices (W near 0.3 um) are not characterized here.

**Why |Vds| = 1.1 V.** The course notes characterize at 0.4 V of a 1.2 V supply,
VDD/3; the same ratio at 3.3 V is 1.1 V. It is also where the devices of a 3.3 V
folded-cascode stack sit (four devices and the output swing share 3.3 V), it is above
Vdsat for every overdrive an OTA here would use, so gds is a saturation gds, and it
errs on the side of more gds (less gain) than VDD/2 would. gm/ID, Vgs and the
capacitances hardly move with Vds in saturation; gm/gds does, and more at long L and
high density. Measured with the same bench:

| point | gm/gds at 0.8 V | at 1.1 V (table) | at 1.65 V |
|---|---|---|---|
| nmos 0.45 um, 0.95 uA/um (gm/ID 17.7) | 44.5 | 45.8 | 47.1 |
| nmos 1.8 um, 0.95 uA/um (gm/ID 9.2) | 151 | 184 | 226 |
| nmos 4.5 um, 0.95 uA/um (gm/ID 6.2) | 287 | 382 | 520 |
| pmos 0.8 um, 0.95 uA/um (gm/ID 8.2) | 415 | 514 | 617 |
| pmos 1.6 um, 0.95 uA/um (gm/ID 5.9) | 661 | 926 | 1322 |

A device that will sit at another Vds should have its gain checked in the OTA bench,
not only here.

## Method

One ngspice process per device, one bench per length, one `.dc` sweep for all: a
dummy source `Vk` steps k = 0..40 and a B source drives the gate node with
W x 15 nA/um x 10^(k/10). An F source copies the drain current (measured by a 0 V
source in the drain) out of the gate node, so the only DC solution is the one where
Id equals the forced current, whatever Vgs that needs; Vds is a fixed source. A
B-source clamp sinks current from the gate above |Vg| = 3.5 V: without it a point the
device cannot reach can converge to a false huge-Vgs solution; with it such a point
settles visibly above 3.3 V. The operating-point outputs of the PSP instance
(`@n.xm1.nsg13_hv_nmos[gm]` and so on) are saved over the sweep and written with
`wrdata`. The pmos bench is the nmos bench mirrored below ground (source and bulk at
0, drain at -1.1 V, gate negative), so Vsb = 0 for both.

`char.tcl` refuses (error) a point where the drain current is not the forced one by
more than 0.01 %: that would be a broken bench, not a property of the device.

## Columns

`W,L,Id,Vgs,Vds,Vth,gm,gds,Cgg,Cgs,Csg,Cgd,Cdg,Cjd,Cjs,gmb,region` (exactly these, the
columns line first, no comment lines). SI units: m, A, V, S, F. **pmos values are
magnitudes** (|Id|, |Vgs|, |Vds|, |Vth|; PSP reports the pmos gm, gds, gmb, capacitances
and vth positive already), so one set of formulas serves both devices.

| column | what |
|---|---|
| W, L | drawn width and length, m |
| Id | drain current (PSP `ids`); equals the forced W x density to 1e-4 |
| Vgs, Vds | gate-source and drain-source voltage (magnitudes) |
| Vth | PSP `vth` at this bias, so at Vds = 1.1 V (DIBL included) and Vsb = 0 |
| gm, gds, gmb | PSP small-signal conductances |
| Cgg | **cgg + cgsol + cgdol + lp_cgbov**: PSP's cgg is intrinsic only; the overlaps and the kit's gate-bulk overlap are separate outputs. This total is the gate capacitance that loads a stage and sets fT; intrinsic cgg alone gives fT about 2x high. |
| Cgs | cgs + cgsol (intrinsic plus gate-source overlap) |
| Csg | csg + cgsol |
| Cgd | cgd + cgdol (intrinsic cgd is near zero, even slightly negative, in saturation) |
| Cdg | cdg + cgdol |
| Cjd, Cjs | drain and source junction capacitance (PSP JUNCAP2 `cjd`, `cjs`) at Vdb = 1.1 V, Vsb = 0 |
| region | see below |

Derived quantities (the brief's plots, the lookup): density Id/W, gm/ID, gm/W,
gm/gds, fT = gm/(2 pi Cgg), Cgg/(W L), Cjd/W, Cjs/W; Vth against L.

## region

| word | meaning |
|---|---|
| `sat-wi` | saturated (PSP `vsat` = Vds - Vdsat > 0), weak inversion: gm/ID > 20 /V |
| `sat-mi` | saturated, moderate inversion: 7 /V <= gm/ID <= 20 /V |
| `sat-si` | saturated, strong inversion: gm/ID < 7 /V |
| `lin` | Vds = 1.1 V is below Vdsat: the values are simulated and valid, but not a bias an amplifier uses |
| `unreach` | the density needs \|Vgs\| > 3.3 V |

The inversion bands are a label, fixed in gm/ID and the same for both devices: the
weak-inversion plateau here is about 28 /V (nmos) and 25 /V (pmos), i.e. 1/(n UT), and
20 /V and 7 /V are roughly 75 % and 25 % of it (an inversion coefficient of about
0.5 and 10). The PSP model has no region output; `vsat` decides `sat`/`lin`.

**Unreachable points** keep W, L, Vds and, in Id, the *requested* current W x density;
every other column is empty and region is `unreach`. They are never written as if
valid, and the lookup refuses them. At |Vgs| = 3.3 V and |Vds| = 1.1 V the devices
carry at most (also printed by `char.tcl` and checked by the tests against an
independent run):

| device | L | max density | points marked `unreach` |
|---|---|---|---|
| nmos | 0.45 um | 456 uA/um | none |
| nmos | 0.9 um | 265 uA/um | none |
| nmos | 1.8 um | 147 uA/um | 150 uA/um |
| nmos | 4.5 um | 61 uA/um | 75..150 uA/um (4) |
| pmos | 0.4 um | 168 uA/um | none |
| pmos | 0.8 um | 85 uA/um | 95..150 uA/um (3) |
| pmos | 1.6 um | 42 uA/um | 47..150 uA/um (6) |
| pmos | 4.0 um | 17 uA/um | 19..150 uA/um (10) |

At the longer lengths the densities just below these limits are `lin`. At 15 nA/um the long devices are not yet
in weak inversion (nmos 4.5 um: gm/ID 22.9 /V; pmos 4.0 um: 18.1 /V): a higher gm/ID
at those lengths is outside the table and the lookup refuses it.

## Sample values (interpolated at 1 and 10 uA/um)

| device, L | 1 uA/um: gm/ID, fT, gm/gds | 10 uA/um: gm/ID, fT, gm/gds | Vth |
|---|---|---|---|
| nmos 0.45 um | 17.4 /V, 1.71 GHz, 46 | 7.4 /V, 6.16 GHz, 41 | 0.616 |
| nmos 0.9 um | 12.4 /V, 0.65 GHz, 103 | 4.9 /V, 2.29 GHz, 80 | 0.618 |
| nmos 1.8 um | 9.0 /V, 0.25 GHz, 183 | 3.5 /V, 0.87 GHz, 129 | 0.59 |
| nmos 4.5 um | 6.1 /V, 68 MHz, 380 | 2.2 /V, 0.24 GHz, 170 | 0.57 |
| pmos 0.4 um | 10.7 /V, 1.20 GHz, 138 | 4.0 /V, 4.13 GHz, 84 | 0.606 |
| pmos 0.8 um | 7.9 /V, 0.46 GHz, 508 | 2.7 /V, 1.45 GHz, 120 | 0.66 |
| pmos 1.6 um | 5.7 /V, 0.17 GHz, 901 | 1.8 /V, 0.50 GHz, 76 | 0.68 |
| pmos 4.0 um | 3.6 /V, 42 MHz, 936 | 0.9 /V, 97 MHz, 3 (at the `lin` edge) | 0.69 |

The nmos threshold falls with L (reverse short-channel effect of the halo implant);
the pmos threshold rises with L.

## Checks (tests/test_devices.tcl)

- columns exactly as above, 41 densities x 4 lengths, L = 1, 2, 4, 10 x minimum,
  region words, unreachable points empty, every valid |Vgs| <= 3.3 V;
- a point is `unreach` exactly when its density exceeds what an independent run at
  |Vgs| = 3.3 V carries;
- Id, gm, gds and gmb against finite differences of Id from an independent `.dc` with
  the gate driven by a voltage at the table's Vgs (+-1 mV gate and bulk, +-10 mV
  drain), six points per device: agreement is better than 0.01 %; the tolerances
  (1 %, 2 %, 2 %) catch a factor of 2 or a swapped sign;
- Cgg against the gate's AC current at 1 MHz (agrees to 0.001 %, which confirms the
  overlap sum); fT against the unity current-gain crossover of an `.ac` run (gate
  biased through a 1 MH inductor, AC current into the gate, drain shorted for AC).
  The table's gm/(2 pi Cgg) sits 5..9 % under the crossover (nmos 0.45 um at
  9.5 uA/um: 6.02 GHz vs 6.58 GHz): the drain current also carries the feed-through
  through Cdg. gm/(2 pi sqrt(Cgg^2 - Cdg^2)) from the same table agrees with the
  crossover to 0.2 %;
- the committed CSVs equal what `char.tcl` writes now;
- the lookup returns the table point at a table gm/ID, interpolates between
  neighbours, refuses gm/ID outside the range, `lin`/`unreach` points and L outside the
  table;
- `PDK=sky130A` or `PDK` unset: `char.tcl` reports `nokit` and writes nothing.

## Lookup (tcl/ilma/table.tcl)

    lappend auto_path tcl; package require ilma
    ilma::table::lengths sg13_hv_nmos           ;# 4.5e-7 9e-7 1.8e-6 4.5e-6
    ilma::table::range   sg13_hv_nmos 1.8e-6    ;# gm/ID a lookup accepts at that L
    set d [ilma::table::lookup sg13_hv_nmos 1.8e-6 12]
    dict get $d density                         ;# Id/W in A/m (= uA/um)

`lookup dev L gmid` returns a dict: `density` (Id/W), `gm_W`, `Vgs`, `Vth`, `Vds`,
`gm_gds`, `fT`, `Cgg_W`, `Cgs_W`, `Csg_W`, `Cgd_W`, `Cdg_W`, `Cjd_W`, `Cjs_W` (F/m;
1e-9 F/m = 1 fF/um), `gmb_gm`, `region` (of the nearer table point) and `Lsrc` (the
table lengths used). It interpolates on gm/ID, which falls monotonically with density
(checked when a table is loaded): density, fT, gm/gds, gm/W and the capacitances in
log, voltages and gmb/gm linearly. Only `sat-*` points serve; a gm/ID outside their
range is an error. An L between two table lengths is interpolated in log L at the
same gm/ID (both lengths must reach it); an L outside the table is an error.
