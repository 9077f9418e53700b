# Amplifier layout notes

The error amplifier (subcircuit ota) is drawn by layout/ota.tcl, a Magic script that places the
kit's own sg13g2 device generators and draws the wires itself. `make layout` runs it in batch and
writes build/layout/ota.gds. Magic leaves EXTBlock out of its rppd and rhigh cells and nSD out of
rhigh, so tools/mark_resistors.py then covers each resistor cell's poly with both markers, grown by
0.18 um (Rppd.d, Rhi.e). `make picture` draws doc/ota_layout.png from the built GDS with
tools/layout_png.py.

![Amplifier layout](../ota_layout.png)

## Floorplan

The block is 382 um by 404 um (0.154 mm2), and 35% of it is MIM. The transistors and resistors sit
in seven rows on the left, 160 um wide, the Metal4 spines of the nets in a column about 35 um wide
beside them, and the two capacitor arrays on the right, C2 below C1.

| Row (from the bottom) | Contents |
|---|---|
| 1 | NMOS mirror from ip (xbn, xpb_sink, xsink_r, xsink_f), then xpc_sink, xnc and the enable NMOS |
| 2 | PMOS mirror from pb (xpb, xnc_src, xload_r, xload_f), then xpc and the enable PMOS |
| 3 | input quad and the two level-shifter followers |
| 4 | xcg_r/xcg_f, x3a/x4a, xmyn/x4b |
| 5 | cascodes xcn_l/xcn_r |
| 6 | xf_r/xf_f, x5/xmyp, xcp_l |
| 7 | rboost, rdeg, rn and rp |

Every row has a band of Metal3 tracks below it for the sources, drains, bulks and resistor ends, and
one above it for the gates, one track a net. Each terminal drops to its track on a Metal2 stub, and
every track ends on the net's Metal4 spine. Under each capacitor column a TopMetal1 tab and a Metal5
tab bring the plates down to two Metal3 bars, which also end on the spines. The ports are labelled
on Metal4 at the top edge, and every inner net carries its schematic name on its spine, so the
extracted netlist and the operating-point guesses of benches/nodeset.inc use the same names.

The input spines are placed as ref, vss, fb and vin, with two free pitches on each side of the
group. In the first build of this layout, ref ran between the en and fb spines and took 27 fF
from en and 40 fF from fb, and the regulator's iq bench with the extracted amplifier stopped at
2.6 us with "Timestep too small" on vref. A copy of that run deck without those two capacitors ran
to the end. With the new order, ref takes 14 fF from fb and less than 1 fF from en, and
the run ends normally (Quiescent current with the extracted amplifier).

C1 and C2 have their top plate (TopMetal1) on nr and ps and their Metal5 bottom plate on vout, as in
the schematic. The bottom plate's parasitic therefore loads vout, where the board capacitor sits,
and no longer the sources of xmyn and xmyp.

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
| C1, C2 | cap_cmim 164 x 164 | 5 columns of 6 units, 29.94 um square (26,892 um2) |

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
by the rings. The quad needs separate wells anyway, since x1a and x1b sit on sr and x2a and x2b on sf.

## Wells and ties

Each NMOS unit and each resistor sits in a p+ ring tied to vss. Each PMOS unit has its own NWell
with an n+ ring tied to its bulk: VIN for most, sr for x1a, x1b and xs13r, sf for x2a, x2b and
xs13f, and pl for xcp_l.

## Verification

`signoff run signoff/ota.toml` (signoff 1.6c) ends in SIGNOFF OPEN, with ota_iq its only open item.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS, Magic and netgen | match, 58 devices, 31 nets and 8 ports after merging the 189 drawn devices |
| pex | 2,731 fF of wiring capacitance, no wire resistance (parasitics "c") |
| ota_iq, bench ota_dc at tt, extracted layout | 25.18 uA against the 8 uA budget, open |
| ota_iq on the schematic (`signoff sim signoff/ota.toml ota_dc --corner tt --schematic`) | 26.00 uA |

Among the inner nodes the extraction now gives 223 fF on nr, 224 fF on ps and 129 fF on out, and
753 fF on vout, which carries both bottom plates. The layout of the first cut, with the bottom
plates on nr and ps, had 414 fF and 419 fF there.

## Load step with the extracted amplifier

After `signoff extract signoff/ota.toml ota`, with the layout key in signoff/ambro.toml, we ran
`signoff sim signoff/ambro.toml load_step --corner tt,slow_cold,fast_hot --samples 0 -j 2` on the
extracted amplifier (run h7_ls2) and the same with `--schematic` (run h7_ls_sch). Nominal devices,
10 uA to 20 mA and back in 1 us, 100 pF.

| Corner | Undershoot, extracted | Undershoot, schematic | Overshoot, extracted | Overshoot, schematic |
|---|---|---|---|---|
| tt | 121.8 mV | 105.0 mV | 126.1 mV | 117.0 mV |
| slow_cold | 113.2 mV | 98.3 mV | 127.4 mV | 117.0 mV |
| fast_hot | 139.9 mV | 122.1 mV | 134.7 mV | 125.7 mV |

Both edges stay inside the 200 mV limits on the extracted amplifier with nominal devices. The
extracted amplifier is 15 to 18 mV slower on the undershoot and 9 to 10 mV on the overshoot. Run
h7_ls, on the first build of this layout with the old spine order, read within 0.3 mV on the
undershoot and 2.2 mV on the overshoot of run h7_ls2. The rows with mismatch samples were not run
on this layout.

## Quiescent current with the extracted amplifier

`signoff sim signoff/ambro.toml iq --corner tt --samples 0` gives 30.50 uA on the schematic (run
h7_iq_reg_sch, with `--schematic`) and 29.68 uA with the extracted amplifier (run h7_iq_reg2), both
inside the 40 uA limit. The difference of 0.82 uA equals that of the amplifier alone (Device sizes). On the
first build of this layout the same run (h7_iq_reg) stopped during start-up, as described under
Floorplan.

## Open points

- The amplifier draws more than three times its 8 uA budget on the schematic too, so the ota_iq row
  is pending. The regulator's iq row, which has its own 40 uA limit, holds on the schematic and with
  the extracted amplifier.
- Antenna rules and the density of a finished tile are not run on the block.
- The MIM arrays set the height of the block. A denser arrangement, with the capacitors over the
  rows, is left for a later cut.

## Attempt at a packed floorplan

The drawn block is 8.6 times the whole regulator of the reference design, and C1 and C2 take a
third of it beside a sparse block of device rows. The kit's MIM lies between Metal5 and
TopMetal1, so we redrew the floorplan with the device rows and every spine except ref and fb
under the two capacitors, each as 3 by 2 units of 66.95 um, and the input quad in a 16 um band
above them. The script stands in the history as the commit "Amplifier layout: the device rows
and all spines but ref and fb under C1 and C2".

| Figure | Spread floorplan (this layout) | Packed floorplan |
|---|---|---|
| Block | 382 um by 404 um, 154,330 um2 | 203 um by 295 um, 59,983 um2 |
| MIM | 53,788 um2 | 53,788 um2 (90% of the block) |
| Device cells with guard rings and dummies | not summed | 3,026 um2 in 92 cells |
| Gate area (w times l) and resistor bodies of the schematic | 445 um2 and 150 um2 | the same |
| DRC, LVS, our rule script, track-pitch fault | clean, match, clean, caught | clean, match, clean, caught |
| Wiring capacitance from extraction | 2,731 fF | 2,602 fF |
| CI wall time and CPU time, clean clone on 8 cores, same day | 42 min 37 s, 283 CPU-minutes (run E, commit c4b0385) | 48 min 19 s, 340 CPU-minutes (commit 43596f1) |

The packed block met every check of signoff/ota.toml, and on its own the load step moved by
little more than a millivolt. In the whole CI run, every bench that holds the extracted amplifier
ran about a quarter longer than with the spread floorplan on the same machine the same day
(start-up 9,057 s against 7,051 s summed over its runs, iq 2,852 s against 2,237 s, loop 1,109 s
against 885 s), and the code sweep stopped at 105 us with "timestep too small" at the latch node
sel0_n, so rows code_static and code_monotonic had no figure and the run failed. The extracted
netlist holds 465 capacitors, 162 of them under 0.1 fF, and the plates couple vout to every spine
below them (up to 40 fF on ip). We take both the slowdown and the stop to come from that
coupling, but did not trace them further. The spread floorplan stays, and the area is listed in
signoff/pending. A packed floorplan needs a Metal4 shield on vss between the spines and the
plates, or the spines kept out from under the plates, and a CI run to show its time.
