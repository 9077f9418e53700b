# Layout rule notes

## What the rule script measures

Besides the kit's DRC that signoff runs, we measure two rule groups of the SG13G2 Layout Rules
(Rev. 0.4) ourselves: LU.b (section 7.2.2) and the spacing beside wide metal (sections 5.16, 5.17
and 5.25). `tools/layout_rules.py` reads a GDS and a top cell, flattens the cell, and works on
KLayout regions in flat mode, which run on one thread. `make rules` runs it on the drawn amplifier
(`build/layout/ota.gds`, top cell `ota`) and fails plainly while that file is missing.

| Rule | Layer | Line wider than | Parallel run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e (M2.e to M5.e) | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f (M2.f to M5.f) | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

LU.b asks that every part of N+ active in PWell lie within 20 um of a substrate tie.
The layer numbers are those of the kit's KLayout layer properties. Only drawing datatypes are
read, so fill and pin shapes are not counted.

### LU.b

- PWell is where neither NWell nor PWell:block lies, as the kit forms it.
- N+ active is Activ in PWell that neither pSD nor nSD:block covers, because the kit makes the nSD
  mask as NOT(pSD OR nSD:block).
- A substrate tie is Activ under pSD in PWell. P+ active inside NWell is no tie.
- The ties are grown by a disk of 20 um (a Minkowski sum with a 256-sided polygon inscribed in the
  circle), and whatever N+ active is left outside is far. Each separate far piece is one violation.

The inscribed polygon falls short of the circle by at most 2 nm between its corners, so the
measure errs toward a violation. A square sizing would reach 28 um along the diagonals.

### Wide metal

The wide parts of a layer are what survives an opening (shrink, then grow) by half the rule's width.
A line of exactly the rule's width vanishes, so only wider lines count. One shielded space check of
the whole layer with projection metrics finds the facing edge pairs. A pair falls under a rule when
one of its edges runs along that rule's wide parts for more than the rule's run and its space is
below the rule's space. A pair that breaks both the e and the f rule is one violation, listed under
both.

The smallest space beside a wide line is taken over the pairs that meet the e rule's width and run
(TM2.bR on TopMetal2). It is searched up to twice the layer's largest space (1.2 um on Metal1 to
Metal5, 10 um on TopMetal2), and reads `none` when no neighbour lies that close.

Not covered:

- TM2.bR does not apply inside IND regions. The amplifier holds no inductor, and the script checks
  every TopMetal2 line, which is the stricter reading.
- Every test layout is Manhattan. Lines at 45 degrees have not been tried.
- The script has not been compared with the kit's DRC deck.

## Output

Figures come one to a line as `name=value`, followed by one readable line per violation with its
rule and place in um.

| Figure | Meaning |
|---|---|
| `top_cell` | the cell measured |
| `lub_nplus_um2` | N+ active in PWell |
| `lub_ties` | substrate ties (merged shapes) |
| `lub_violations` | far pieces of N+ active |
| `lub_far_um2` | their total area |
| `LAYER_wide_lines` | wide shapes under the e rule (TM2.bR on TopMetal2) |
| `LAYER_wide_space_violations` | edge pairs below a rule's space |
| `LAYER_wide_space_min_um` | smallest space beside a wide line, or `none` |
| `wide_space_violations` | sum over the six layers |

| Exit status | Meaning |
|---|---|
| 0 | measured, no violation |
| 1 | measured, with violations |
| 2 | not measured: missing or unreadable file, unknown top cell, no Activ or no Metal1 in the cell, a database unit too coarse for the rules, or a crash |

Activ and Metal1 must hold shapes, because a circuit without them means the wrong cell or a layout
of another kit. Every other layer may be missing (a block with no PMOS, or no upper metal). A layout
with N+ active and no tie at all is measured, and every N+ piece is then a violation.

## Tests

`tests/layout_rules.test` runs in `make unit`. Each test builds its layout with the klayout module
(`tests/layout_case.py`) in a temporary folder and runs the script through `$PYTHON_EXE`, or
through python3 or /opt/eda/bin/python3 when that is unset. With no Python that has the module,
every test fails. The tests take their layer numbers from the kit's layer properties, not from the
script, so a wrong number in the script shows up as a wrong answer. Every layout also holds a
substrate tie and a scrap of Metal1 far away, since both layers are required.

Figures of the test run (48 tests, all passed, 23 s). The wide line is 0.5 um wide
and 5 um long unless given, and its neighbour is 0.2 um wide over the same run.

| Case | Space | Violations | Smallest space (um) | Exit |
|---|---|---|---|---|
| Metal1 | 0.22 | 0 | 0.220 | 0 |
| Metal1 | 0.21 | 1 | 0.210 | 1 |
| Metal1 | 0.23 | 0 | 0.230 | 0 |
| Metal3 | 0.24 | 0 | 0.240 | 0 |
| Metal3 | 0.23 | 1 | 0.230 | 1 |
| TopMetal2, 6 um line over 60 um | 5.00 | 0 | 5.000 | 0 |
| TopMetal2, 6 um line over 60 um | 4.99 | 1 | 4.990 | 1 |
| TopMetal2, 6 by 80 um line, run of exactly 50 um | 4.99 | 0 | none | 0 |
| TopMetal2, line of exactly 5 um | 4.99 | 0 | none | 0 |
| Metal1, 10.5 um line over 12 um | 0.60 | 0 | 0.600 | 0 |
| Metal1, 10.5 um line over 12 um | 0.59 | 1 (M1.f) | 0.590 | 1 |
| Metal2, 10.5 um line over 12 um | 0.59 | 1 (M2.f) | 0.590 | 1 |
| Metal1, line of exactly 10 um over 12 um | 0.59 | 0 | 0.590 | 0 |
| Metal1, 10.5 by 20 um line, run of exactly 10 um | 0.59 | 0 | 0.590 | 0 |
| Metal1, line of exactly 0.3 um | 0.21 | 0 | none | 0 |
| Metal1, line of 0.305 um | 0.21 | 1 | 0.210 | 1 |
| Metal2, line of exactly 0.39 um, then 0.395 um | 0.23 | 0, then 1 | | 0, then 1 |
| Metal1, run of exactly 1 um, then 1.005 um | 0.21 | 0, then 1 | none, then 0.210 | 0, then 1 |
| Metal2, Metal4 and Metal5 in one layout | 0.23 each | 1 on each | 0.230 each | 1 |
| Metal1, 0.30 left and 0.25 right, then mirrored | | 0 | 0.250 both | 0 |
| Metal2, 0.25 left and 0.23 right, then mirrored | | 1 | 0.230 both | 1 |
| Metal1, two wide lines | 0.21 | 1 | 0.210 | 1 |
| Metal1, 10.5 um line, 0.16 um line at 0.20, third line at 0.54 | | 1 (M1.e, M1.f) | 0.200 | 1 |
| Metal1 pair inside a cell placed at (100, 50) | 0.21 | 1, placed right | 0.210 | 1 |

The LU.b cases place a 0.5 um square of N+ active beside a tie of 1 by 20 um, so the distance is
horizontal, unless given.

| Case | N+ area (um2) | Far area (um2) | Violations | Exit |
|---|---|---|---|---|
| 19 um from the tie | 0.250 | 0.000 | 0 | 0 |
| 21 um from the tie | 0.250 | 0.250 | 1 | 1 |
| 4 by 1 um from 20 to 24 um | 4.000 | 3.000 | 1 | 1 |
| corner to corner at 21.2 um, then 18.4 um | 0.250 | 0.250, then 0 | 1, then 0 | 1, then 0 |
| 0.2 um square at 22.5 degrees, 19.5 um, then 20.5 um | 0.040 | 0, then 0.040 | 0, then 1 | 0, then 1 |
| 30 um away inside NWell | 0.000 | 0.000 | 0 | 0 |
| 30 um away under PWell:block | 0.000 | 0.000 | 0 | 0 |
| 30 um away under nSD:block | 0.000 | 0.000 | 0 | 0 |
| 4 um from P+ active inside NWell, no other tie near | 0.250 | 0.250 | 1 | 1 |
| no tie in the layout | 0.250 | 0.250 | 1 | 1 |
| centre of a ring tie, 40 um ring (18.75 um) | 0.250 | 0.000 | 0 | 0 |
| centre of a ring tie, 60 um ring (28.75 um) | 0.250 | 0.250 | 1 | 1 |
| two squares 29 um away | 0.500 | 0.500 | 2 | 1 |
| tie inside a placed cell, 9 um away | 0.250 | 0.000 | 0 | 0 |

A layout with only Activ, pSD and Metal1 is measured (exit 0, `TopMetal2_wide_space_min_um=none`).
A cell without Activ, a cell without Metal1, a missing file, a GDS cut short, a text file, an
unknown top cell and a layout on a 10 nm database unit (which cannot hold 0.195 um) each exit with 2
and print no figure. The Metal1 case at 0.21 um on a 5 nm database unit is measured as on 1 nm.

Each of these changes to the script made at least one test fail: a Metal1 space of 0.21 um, a
reach of 10 um, the Metal2 number swapped for Metal3's, a square sizing or an 8-sided polygon in
place of the disk, an unshielded space check, the largest space in place of the smallest, a run
limit that includes exactly 10 um, ties taken inside NWell, and nSD:block or PWell:block ignored.

## Runs on kit cells

As a check on real geometry, the script was run on cells of the kit's libraries. The IO gallery
(`sg12g2_Gallery`, 27.6 s) gives no violation, with 150 ties, 6821 um2 of N+ active, and smallest
spaces beside wide lines of 0.230 um (Metal1), 0.355 um (Metal2), 0.990 um (Metal3) and 5.000 um
(TopMetal2, exactly at TM2.bR). The bare `nmos` device has no tie and gives one LU.b violation, and
`cmim` stops with exit 2 because it holds neither Activ nor Metal1.
