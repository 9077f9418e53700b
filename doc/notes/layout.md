# Amplifier layout notes

The error amplifier (subcircuit ota) is drawn by layout/ota.tcl, a Magic script that places the
kit's own sg13g2 device generators and draws the wires itself. `make layout` runs it in batch and
writes build/layout/ota.gds. Magic leaves EXTBlock out of its rppd and rhigh cells and nSD out of
rhigh, so tools/mark_resistors.py then covers each resistor cell's poly with both markers, grown by
0.18 um (Rppd.d, Rhi.e). `make picture` draws doc/ota_layout.png from the built GDS with
tools/layout_png.py.

![Amplifier layout](../ota_layout.png)

## Floorplan

The block is 203.25 um by 295.12 um (59,983 um2, ota.area_um2 of run p1 under
Verification), 39% of the 382 um by 404 um (154,330 um2) of the layout before it, which had the two
capacitor arrays beside the device rows. The MIM units take 53,788 um2, 90% of the block. C1 and C2
lie one above the other and cover the whole width; the transistors, the resistors and their wiring
up to Metal4 sit under them. Only the input quad, the ref and fb wiring and the ends of the port
spines lie above the plates, in a band 16 um high at the top edge.

| Row (from the bottom) | Contents |
|---|---|
| 1, under the plates | NMOS mirror from ip (xbn, xpb_sink, xsink_r, xsink_f), then xpc_sink |
| 2, under the plates | PMOS mirror from pb (xpb, xnc_src, xload_r, xload_f), then xpc and the enable PMOS |
| 3, under the plates | xcg_r/xcg_f, x3a/x4a, xmyn/x4b |
| 4, under the plates | cascodes xcn_l/xcn_r, then xnc and the enable NMOS |
| 5, under the plates | xf_r/xf_f, x5/xmyp, xcp_l |
| 6, under the plates | rboost, rdeg, rn and rp |
| 7, above the plates | input quad and the two level-shifter followers |

The script takes the rows from two tables: plate_rows, under the arrays, and open_rows, above them.
Every row has a band of Metal3 tracks below it for the sources, drains, bulks and resistor ends,
and one above it for the gates, one track a net. Each terminal drops to its track on a Metal2 stub,
and every track ends on the net's Metal4 spine. The spines stand in one column right of the rows,
under the plates. The ports are labelled on Metal4 at the top edge, and every inner net carries its
schematic name on its spine, so the extracted netlist and the operating-point guesses of
benches/nodeset.inc use the same names.

### Capacitor arrays

Each capacitor is 3 columns of 2 MIM units of 66.95 um square (4,482 um2 each, under the 5,625 um2
of MIM.g). Magic's cap_cmim generator stops at 30 um a side by default, which is its own limit and
not the kit's, so the script raises it to 75 um. Kept at 30 units of 29.94 um, the two arrays would
have had about 2,000 um2 more of gaps between units (an estimate from the unit and gap sizes; that
floorplan was not drawn). The columns of an array stand 0.6 um apart (MIM.b), so their Metal5
overlaps, and a Metal5 sheet and a TopMetal1 sheet over the whole array join them.

C1 hangs 3 um below the input quad, and C2 hangs below C1, with a band of 4 um between them. The
bottom plates reach the vout spine through Via4 under their sheets. A top plate needs a Metal5
island outside the bottom plate: a TopMetal1 tab leaves the plate's edge into the band, where a
TopVia1 on the island and a Via4 beside it reach the nr or ps spine. Both taps share the one band,
so the nr and ps spines take the two ends of the spine column, 37 um apart, and the taps keep the
1.64 um TopMetal1 space (TM1.b) from each other and from the other plate.

### What runs under the plates

Under the plates lie rows 1 to 6, most of the down band of the quad row (sr, sf, xr, xf, da, db, fl,
fr and vin), whose top tracks lie in the 3 um between the plates and the quad, and the spines of
every net except ref and fb: the six other ports (vin, vss, en, out, vout, ip), which go on up
through the top band to their labels, and all 23 inner nets. The plates sit on vout (bottom) and on
nr and ps (top), so these spines and tracks take some capacitance to vout. In the extracted netlist
of run p1 (Verification), the largest are ip 40.5 fF, xr 26.6 fF, out 26.4 fF, yr 24.2 fF,
da 23.1 fF, xf 21.9 fF and dl 19.9 fF; g takes 10.4 fF. The load step with the extracted amplifier
did not get worse (Load step with the extracted amplifier).

ref and fb stay off the plates. They are gates of the quad row only, their gate band lies above the
row, and their spines run from that band to the top edge. The quad's units start 3 um above the
plates' top edge, and ref and fb each take 0.13 fF or less from vout. The script stops with an error
when a row of plate_rows touches a quiet net (the list quiet, today ref and fb), when a quiet net is
a source, drain, bulk or resistor end of an open row (its track would lie under the plates), or when
a quiet spine comes within 3 um of the plates.

### Input spines

The input spines are placed as ref, vss, fb and vin, with two free pitches on each side of the
group. In the first build of the earlier layout, ref ran between the en and fb spines and took 27 fF
from en and 40 fF from fb, and the regulator's iq bench with the extracted amplifier stopped at
2.6 us with "Timestep too small" on vref. A copy of that run deck without those two capacitors ran
to the end. With the order kept here, ref takes 10.2 fF from fb (their gate tracks run side by
side over the quad) and less than 0.1 fF from en, and the run ends normally (Quiescent current with
the extracted amplifier).

C1 and C2 have their top plate (TopMetal1) on nr and ps and their Metal5 bottom plate on vout, as in
the schematic. The bottom plate's parasitic therefore loads vout, where the board capacitor sits,
and not the sources of xmyn and xmyp.

### Changing the netlist

The tables at the top of the script hold every size and net: mos and resistors, one line a
device; capacitors, one line an array with its nets, total w and l, and its grid; ports; and quiet.
A size changes on its one line. A device added to a table and named in no row is drawn as one unit
in a row of its own at the end of plate_rows, or of open_rows when it touches a quiet net, and the
script prints its name. To give it dummies or a matched place, name it in a row of the floorplan.
When a capacitor moves to other nets, its line changes and the spines follow. A capacitor whose unit
would pass 5,625 um2 stops the script until its grid is made finer.

## Device sizes

The sizes are the table at the top of the script, copied from spice/ota.spice at the commit the
layout was drawn on. Every one of the 50 devices was compared with the schematic for nets, w, l and
fingers.

| Device | Schematic | Drawn as |
|---|---|---|
| x1a, x1b, x2a, x2b, xs13r, xs13f | 8/2 | 2 units of 4/2 each |
| xbn | 1.33/4 | 1 unit |
| xpb_sink, xsink_r, xsink_f, xpc_sink | 4/4, 8/4 (2 fingers), 8/4 (2 fingers), 2/4 | units of 2/4: 2, 4, 4, 1 |
| xpb, xload_r, xload_f, xnc_src | 4/4, 4/4, 4/4, 2/4 | units of 2/4: 2, 2, 2, 1 |
| xcg_r, xcg_f, xf_r, xf_f | 4/1 | 2 units of 2/1 each |
| x3a, x4a | 5/0.5 | 1 unit each |
| xmyn, x4b | 30/0.5, 6 fingers | 2 units of 3 fingers of 5 um |
| xcn_l, xcn_r | 60/0.5, 6 fingers | 2 units of 3 fingers of 10 um |
| x5, xmyp | 40/0.5, 4 fingers | 2 units of 2 fingers of 10 um |
| xcp_l, xnc, xpc and the ten enable switches | as drawn in the schematic | 1 unit each |
| rboost_a, rboost_b | rppd 0.5/98 | 2 segments of 49 um in series |
| rdeg_a, rdeg_b | rppd 0.5/39 | 1 segment |
| rn, rn_l, rp, rp_l | rppd 0.5/9, 0.5/3.8 | 1 segment |
| C1, C2 | cap_cmim 164 x 164 | 3 columns of 2 units, 66.95 um square (26,894 um2) |

x3a and x4a keep the schematic's single 5 um finger, because split into narrower units they no
longer match the 5 um fingers of xmyn and x4b, and the K = 6 gain falls with the narrow-width
effect. The resistors are drawn in as few pieces as the row height allows, since each extra pair of
heads adds about 140 Ohm of contact resistance (2 x 35 Ohm um over 0.5 um).

xbn keeps its single 1.33 um finger, while the mirrors it feeds are drawn in 2 um units, half the
schematic's 4 um fingers. The narrower units carry a little less current per um, so the extracted
amplifier draws 25.18 uA against 26.00 uA on the schematic. A copy of the schematic deck of ota_dc
at tt, with xpb_sink, xsink_r, xsink_f, xpb, xload_r and xload_f given 2 um fingers, read 25.15 uA,
so the unit width accounts for the difference. Units of 4 um would leave the pairs xsink_r/xsink_f
and xload_r/xload_f without a common centroid.

## Matching

- The input quad and both level-shifter followers are one row of 12 units in a common-centroid
  order (x1a x2a x1b x2b xs13r xs13f, then the mirror image), so each device's centroid lies at the
  row's centre. A dummy tied to VIN closes each end.
- The ip mirror is a row of 11 units centred on xbn, with xsink_r, xsink_f and xpb_sink in the
  order r f pb f r on each side, and a dummy at each end. xpc_sink, which only sets the cascode bias
  pc, sits beside the row. The pb mirror is a row of 7 units centred on xnc_src, with a dummy at
  each end.
- The pairs xcg_r/xcg_f, xmyn/x4b, xcn_l/xcn_r, xf_r/xf_f and x5/xmyp are in ABBA order with dummies
  at the ends. x3a/x4a are side by side between two dummies.
- The resistor pairs sit side by side in the same orientation.

Every transistor unit has its own guard ring, so the arrays are one unit deep and the pitch is set
by the rings. The quad needs separate wells anyway, since x1a and x1b sit on sr and x2a and x2b on
sf.

## Wells and ties

Each NMOS unit and each resistor sits in a p+ ring tied to vss. Each PMOS unit has its own NWell
with an n+ ring tied to its bulk: VIN for most, sr for x1a, x1b and xs13r, sf for x2a, x2b and
xs13f, and pl for xcp_l.

## Verification

Run p1 is `make layout`, `make rules` and `signoff run signoff/ota.toml -j 2` (signoff 1.6c) on
commit ee81e18, with build/layout and build/signoff/ota removed first. The signoff run took 35 s of
wall time and ends in SIGNOFF OPEN, with ota_iq its only open item.

| Check | Result |
|---|---|
| block, ota.area_um2 | 203.25 um by 295.12 um, 59,983 um2 |
| `make rules` (LU.b and wide metal) | no violation; 49 ties; smallest space beside a wide line 0.500 um on Metal3, 0.600 um on Metal4, 0.700 um on Metal5 |
| DRC, kit's KLayout deck | no violation |
| LVS, Magic and netgen | match, 58 devices, 31 nets and 8 ports after merging the 141 drawn devices |
| pex | 2,602 fF of wiring capacitance, no wire resistance (parasitics "c") |
| fault ota_track_pitch | caught: `make rules` prints "Metal3 space 0.200 um (at least 0.24)" |
| ota_iq, bench ota_dc at tt, extracted layout | 25.18 uA against the 8 uA budget, open |
| ota_iq on the schematic (`signoff sim signoff/ota.toml ota_dc --corner tt --schematic`) | 26.00 uA |

In the extracted netlist of run p1 the inner nodes carry 138 fF on nr, 149 fF on ps and 107 fF on
out, and vout, with both bottom plates over the rows, 1,033 fF, of which 451 fF go to vss. The
layout before this one, with the arrays beside the rows, had 223 fF, 224 fF, 129 fF and 753 fF.

The drawn devices, guard rings included, take 3,026 um2 (92 cells, dummies included), the MIM
units 53,788 um2. The gates of the schematic add up to 445 um2 (w times l) and the resistor bodies
to 150 um2.

## Load step with the extracted amplifier

Run ls_plates is
`signoff sim signoff/ambro.toml load_step --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/runs/ls_plates`
on the extracted amplifier (197 s of wall time); its extracted netlist is the same file as that of
run p1. Runs h7_ls2 (the same command on the layout before this
one, with the arrays beside the rows) and h7_ls_sch (with `--schematic`) are kept for comparison.
Nominal devices, 10 uA to 20 mA and back in 1 us, 100 pF.

| Corner | Undershoot, ls_plates | Undershoot, h7_ls2 | Undershoot, schematic | Overshoot, ls_plates | Overshoot, h7_ls2 | Overshoot, schematic |
|---|---|---|---|---|---|---|
| tt | 120.7 mV | 121.8 mV | 105.0 mV | 124.9 mV | 126.1 mV | 117.0 mV |
| slow_cold | 111.7 mV | 113.2 mV | 98.3 mV | 126.0 mV | 127.4 mV | 117.0 mV |
| fast_hot | 138.7 mV | 139.9 mV | 122.1 mV | 133.6 mV | 134.7 mV | 125.7 mV |

Both edges stay inside the 200 mV limits on the extracted amplifier with nominal devices, and are
1.1 to 1.5 mV smaller than on the layout before. There nr and ps carried 223 fF and 224 fF of
wiring, against 138 fF and 149 fF now; the runs do not separate that from the up to 40 fF that the
spines now take from vout. The extracted amplifier is 13 to 17 mV slower than the schematic on the
undershoot and 8 to 9 mV on the overshoot. The rows with mismatch samples were not run on this
layout.

## Quiescent current with the extracted amplifier

Run iq_plates is `signoff sim signoff/ambro.toml iq --corner tt --samples 0 -j 2 --out build/runs/iq_plates`
on the same extracted netlist as run p1 (338 s of wall time). It gives
29.68 uA, inside the 40 uA limit, as run h7_iq_reg2 did on the layout before, and runs to the end
through start-up. On the schematic the same bench gives 30.50 uA (run h7_iq_reg_sch, with
`--schematic`); the difference of 0.82 uA equals that of the amplifier alone (Device sizes). On the
first build of the earlier layout the same run (h7_iq_reg) stopped during start-up, as described
under Input spines.

## Open points

- The amplifier draws more than three times its 8 uA budget on the schematic too, so the ota_iq row
  is pending. The regulator's iq row, which has its own 40 uA limit, holds on the schematic and with
  the extracted amplifier.
- Antenna rules and the density of a finished tile are not run on the block.
- The MIM units set the block's size: they take 90% of it. The rows and spines fill the left 80% of
  the width and the upper three quarters of the plates' height, so a larger netlist fits under the
  same arrays.
- The spines under the plates take up to 40 fF each from vout (ip, then xr, out and yr). The load
  step and the regulator's iq are no worse for it; the rows with mismatch samples, the phase-margin
  grid and the start-up have not been run on this layout.
