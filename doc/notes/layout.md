# Amplifier layout notes

The error amplifier (subcircuit ota) is drawn by layout/ota.tcl, a Magic script that places the
kit's own sg13g2 device generators and draws the wires itself. `make layout` runs it in batch and
writes build/layout/ota.gds. Magic leaves EXTBlock out of its rppd and rhigh cells and nSD out of
rhigh, so tools/mark_resistors.py then covers each resistor cell's poly with both markers, grown by
0.18 um (Rppd.d, Rhi.e). `make picture` draws doc/ota_layout.png from the built GDS with
tools/layout_png.py.

![Amplifier layout](../ota_layout.png)

## Floorplan

The block is 627 um by 411 um (0.258 mm2), and 44% of it is MIM. The transistors and resistors sit
in seven rows on the left, 163 um wide, the Metal4 spines of the nets in a column about 40 um wide
beside them, and the three capacitor arrays on the right.

| Row (from the bottom) | Contents |
|---|---|
| 1 | NMOS mirror from ip (xbn, xpb_sink, xsink_r, xsink_f, xpc_sink), then xnc and the enable NMOS |
| 2 | PMOS mirror from pb (xpb, xnc_src, xload_r, xload_f), then xpc and the enable PMOS |
| 3 | input quad and the two level-shifter followers |
| 4 | xcg_r/xcg_f, x3a/x4a, xmyn/x4b |
| 5 | cascodes xcn_l/xcn_r |
| 6 | xf_r/xf_f, x5/xmyp, xcp_l |
| 7 | rboost, rdeg, rn, rp and rload |

Every row has a band of Metal3 tracks below it for the sources, drains, bulks and resistor ends, and
one above it for the gates, one track a net. Each terminal drops to its track on a Metal2 stub, and
every track ends on the net's Metal4 spine. Under each capacitor column a TopMetal1 tab and a Metal5
tab bring the plates down to two Metal3 bars, which also end on the spines. The ports are labelled
on Metal4 at the top edge, and every inner net carries its schematic name on its spine, so the
extracted netlist and the operating-point guesses of benches/nodeset.inc use the same names.

## Device sizes

The sizes are the table at the top of the script, copied from spice/ota.spice at the commit the
layout was drawn on.

| Device | Schematic | Drawn as |
|---|---|---|
| x1a, x1b, x2a, x2b, xs13r, xs13f | 8/2 | 2 units of 4/2 each |
| xbn, xpb_sink, xsink_r, xsink_f, xpc_sink | 4/4, 4/4, 8/4 (2 fingers), 8/4 (2 fingers), 2/4 | units of 2/4: 2, 2, 4, 4, 1 |
| xpb, xload_r, xload_f, xnc_src | 4/4, 4/4, 4/4, 2/4 | units of 2/4: 2, 2, 2, 1 |
| xcg_r, xcg_f, xf_r, xf_f | 4/1 | 2 units of 2/1 each |
| x3a, x4a | 5/0.5 | 1 unit each |
| xmyn, x4b | 30/0.5, 6 fingers | 2 units of 3 fingers of 5 um |
| xcn_l, xcn_r | 60/0.5, 6 fingers | 2 units of 3 fingers of 10 um |
| x5, xmyp | 40/0.5, 4 fingers | 2 units of 2 fingers of 10 um |
| xcp_l, xnc, xpc and the ten enable switches | as drawn in the schematic | 1 unit each |
| rboost_a, rboost_b | rppd 0.5/294 | 6 segments of 49 um in series |
| rdeg_a, rdeg_b | rppd 0.5/117 | 4 segments of 29.25 um |
| rn, rn_l, rp, rp_l | rppd 0.5/13.6, 0.5/5.8 | 1 segment |
| rload | rhigh 0.5/169 | 4 segments of 42.25 um |
| C1, C2 | cap_cmim 164 x 164 | 5 columns of 6 units, 29.94 um square (26,892 um2) |
| cload | cap_cmim 246 x 246 | 7 columns of 10 units, 29.40 um square (60,505 um2) |

x3a and x4a keep the schematic's single 5 um finger. Split into two 2.5 um units they no longer
matched the 5 um fingers of xmyn and x4b, and the K = 6 current gain fell with the narrow-width
effect: the amplifier's VIN current on the extracted layout read 8.20 uA against 9.40 uA on the
schematic (ota_dc at tt). With the single finger it reads 9.34 uA. The short resistors stay in one
piece for the same reason, since each extra pair of heads adds about 140 Ohm of contact resistance
(2 x 35 Ohm um over 0.5 um).

## Matching

- The input quad and both level-shifter followers are one row of 12 units in a common-centroid
  order (x1a x2a x1b x2b xs13r xs13f, then the mirror image), so each device's centroid lies at the
  row's centre. A dummy tied to VIN closes each end.
- The ip mirror is a row of 13 units with every device centred on xpc_sink in the middle, and the pb
  mirror a row of 7 units centred on xnc_src. Both have a dummy at each end.
- The pairs xcg_r/xcg_f, xmyn/x4b, xcn_l/xcn_r, xf_r/xf_f and x5/xmyp are in ABBA order with dummies
  at the ends. x3a/x4a are side by side between two dummies.
- The resistor pairs sit side by side in the same orientation.

Every transistor unit has its own guard ring, so the arrays are one unit deep and the pitch is set
by the rings. The quad needs separate wells anyway, since x1a and x1b sit on sr and x2a and x2b on sf.

## Wells and ties

Each NMOS unit and each resistor sits in a p+ ring tied to vss. Every N+ area outside NWell lies
within 2 um of a contacted p+ tie, well inside 20 um, as found on the built GDS by growing the ties.
Each PMOS unit has its own NWell with an n+ ring tied to its bulk: VIN for most, sr for x1a, x1b and
xs13r, sf for x2a, x2b and xs13f, and pl for xcp_l.

## Verification

`signoff run signoff/ota.toml` (signoff 1.6c) ends in SIGNOFF OPEN, with ota_iq its only open item.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck (`signoff run signoff/ota.toml`) | no violation |
| LVS, Magic and netgen (`signoff run signoff/ota.toml`) | match, 52 devices and 8 ports after merging the 278 drawn devices |
| pex (same run) | 3,759 fF of wiring capacitance, no wire resistance (parasitics "c") |
| ota_iq, bench ota_dc at tt, extracted layout (same run) | 9.34 uA against the 8 uA budget, open (schematic 9.40 uA, with `signoff sim --schematic`) |

The load step of the regulator with the extracted amplifier, at tt with nominal devices
(`signoff sim signoff/ambro.toml load_step --corner tt --samples 0`), against the same run on the
schematic (`--schematic`):

| Figure | Extracted amplifier | Schematic |
|---|---|---|
| undershoot_mv | 152.4 | 137.3 |
| overshoot_mv | 204.5 | 191.9 |

The extracted amplifier is slower on both edges. Among its inner nodes the extraction adds the most
capacitance to the MIM bottom plates: 809 fF on gload, 414 fF on nr and 419 fF on ps, against
152 fF on out. The schematic puts the top plates of C1 and C2 on vout, so their Metal5 bottom plates
load the sources of xmyn and xmyp. Reversing both capacitors in spice/ota.spice would move that load
onto vout, where 100 pF already sits. That is a change of the schematic and has not been tried.

## Regulator rows with the extracted amplifier

`signoff run signoff/ambro.toml` on this layout, with the amplifier's layout key set, took 82 min on
two cores. Against the open items it started from, undershoot (180.4 mV worst, at fast_hot) and
noload_trim_error now pass and their pending rows are gone. New misses are code_nominal,
code_static, trim_half_step, trim_error, vout_noload, trim_kept and ramp_trim_error. Where these
were run again on the schematic with `signoff sim --schematic` (startup, iq and trim_hold at one
corner each), they miss there as well: code 20, trim_half_step 0.212%, vout_noload 1.586% and
trim_kept 0. The layout is not their cause, and their figures are in signoff/pending.

## Open points

- The amplifier draws more than its 8 uA budget on the schematic too, so the ota_iq row is pending.
  In a copy of the ota_dc deck at tt (schematic) that also printed the drops across rp_l and rp,
  the output branches x5 and xmyp carried 2.3 and 2.4 uA, about half of the 9.40 uA.
- Antenna rules and the density of a finished tile are not run on the block.
- The MIM arrays set the size of the block. A denser arrangement, with the capacitors over the
  rows, is left for a later cut.
