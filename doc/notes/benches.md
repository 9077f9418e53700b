# Bench notes

## Options in a deck are not carried into a signoff run

The loop bench's `.option rshunt=1e12` did not reach the run deck that signoff writes (the run
folder's run.sp holds only the configuration's options line), and the operating point failed
again. Fix: rshunt=1e12 is in the options of signoff/ambro.toml, so every bench gets it. One TOhm
adds 1 pA a volt to a node.

## A start time in tran slows the run about eightfold

benches/settle.sp first ran `tran 10n 25u 24.98u` to keep only the last point. At tt, with four nodes
saved, the run took 7 min 31 s against 55 s for `tran 10n 25u` on the same deck. Fix: no start time;
`option interp` keeps the written points to one each 10 ns.

## Figures of two AC runs in one deck

The psrr bench measures at 10 kHz twice, closed and opened. Each AC run makes a new plot, and the
first run's measured vector was no longer found when the figure was formed. Fix: the first figure is
carried over as a control-language string.

## Code sweep stopped at the fifth code

The first code_sweep deck made the code bits with B sources built from floor(). At tt the
transient stopped with "timestep too small" (node vref) at 50 us, where code 5 begins, and the deck
still printed figures from measures past the end of the run (static code 4, 27 steps down). Fixes:
the bits are pulse sources with 5 ns edges, and the deck prints nothing unless the transient reached
its end. The sweep at tt now runs to the end (3 min 41 s): vout rises at every code, by 0.40% a
code on average.

## Guesses for nodes inside the drawn amplifier's devices

With the amplifier's layout key in signoff/ambro.toml, the load-step run stopped at the netlist with
".nodeset syntax error" on v(xdut.xota.xc1.1) and v(xdut.xota.xrboost_a.dt). Those nodes lie inside
the kit's cap_cmim and rppd subcircuits, and the extracted amplifier has none of them. Fix:
tools/gen_nodeset.tcl leaves out every node below a device of xdut.xota, which on the second cut
drops 10 guesses (the first plates of C1 and C2 and the bodies of the eight rppd resistors).

On the first cut the guesses were taken out of the committed benches/nodeset.inc by the same rule,
without new settle runs, because `make nodeset` on that commit moved other guesses as well (xdut.above at
slow_cold and 10 uA from 4.9e-9 V to 2.5 V). On the second cut the file was typed out again by
`make nodeset`. Against the file it replaced, every guess repeated within 10 mV except
v(xdut.xcff.1), which moved from about 1.2 V to 0.64 V, because the lead capacitor's plates had been
swapped after that file was made. Why the earlier settle runs did not repeat has not been looked
into.

## Time reversal in the Icarus co-simulation

With the second-cut amplifier, startup at tt and vin_ramp at tt with a 100 us ramp stopped with
"time reversal (1.27e-09 -> 1.22e-09) in Icarus Shim VPI" (signoff sim, schematic). The clock's
first edge fell in the first nanoseconds, and the solver then rejected a step and went back behind
the time the co-simulation had reached. Fix: the clock starts 100 ns in, in every deck with the
controller. The four vin_ramp cases at tt and slow_cold then ran to the end.

## trim_hold read trim_done before its edge

trim_kept read 0 at every corner although the code held: done_low_v was 0.099 V at the first point
of the window. The window opened at $&done_at, which the control language writes with six digits,
so it could fall before the edge of trim_done. Fix: the window opens 100 ns after done.

## Start-up read 5 us after done

The start-up bench read the trimmed output 5 us after done and took "within 1% for good" from a
record that ended there, so a slow tail after done was not seen, and a record ending outside the
band still gave a settling time under 50 us. It now runs to 51 us after en, the end of the
settling row's window, or 5 us after done if that is later. Every clock edge dips vout by some
15 mV for a few nanoseconds, where the bench's edge charge of 0.45 pC alone would give 4.5 mV on
100 pF; the rest is not traced. The 50 ns after each edge are left out of the band test. Without that, the last
edge of the record set the settling time whatever vout did. The cost is about 30% more transient
in each start-up run.

## Strobes counted from power-up

In the start-up at tt with no load, cmp_clk rose above 0.6 V at 0.35 us while VIN was still
rising, and the bench took that glitch for the first strobe (strobe1_v 0.38 V). Strobes now count
from the release of rst_n.

## Code sweep slot

With 6 us a code, the sweep read vout 4.5 us after the load pulse, before it had settled, and gave
code 17 (first cut) and, on the second cut, code 17 with one step down. With 12 us a code it gives
code 16 and no step down at tt (signoff sim code_sweep, schematic).

## Step limits with the extracted amplifier

In the first CI run with the amplifier's layout key, the code sweep at tt stopped at 8.2 us, when
ready releases the gate, with "timestep too small" at vref, and the drive bench at fast_hot ran
for over 15 minutes where tt took 3. The code sweep now limits its steps to 20 ns (it was 50 ns)
and runs to the end in 159 s at tt with code 16 and no step down. With the comparator's preamp
biased from ready on, it stopped there again at 3.89 us; 15 ns steps run it through (static code 16,
no step down, 36,019 time points at tt against 30,069). The drive bench's steps were
limited to 2 ns by its print step; they are now 20 ns at most, which runs all three corners in
78 CPU-seconds. At tt the gate currents moved from 9.11 uA and 7.89 uA to 9.29 uA and 8.11 uA on a
50 mV step, and from 16.46 uA and 13.60 uA to 16.45 uA and 13.60 uA through C1 and C2 (extracted
amplifier, nominal devices).

## Operating-point guesses at fast_hot and 20 mA

After the second-cut amplifier was put in, `make nodeset` stopped because benches/settle.sp at
fast_hot and 20 mA ended with "timestep too small" at vref at 3.87 us, when ready releases the
gate. Fix: the deck limits its steps to 5 ns. The same run deck with that limit, or with a 1 ns
print step, ran to the end.

## The no-load start-up is not settled at 51 us

Two runs of startup at tt with no load on the extracted amplifier, whose decks differed only in
how the clock's times were written (the same values), gave 1.2018 V and 1.1998 V at 51 us after
en and settling times of 49.9 us and 37.6 us, with the five strobes within 0.1 mV of each other
(the clean-clone CI run of commit bfcc77f and a signoff sim of commit b206cb1). With no load only
the divider's 2 uA pulls vout back after the search sink turns off, so vout is still moving there
and small numerical differences show. Not fixed; noload_trim_error holds with margin, and the
settling row is judged at 1 mA.

## Clock-edge charge spiked at one falling edge

The benches that run the controller draw its clock-edge charge from vout. It was written as
`i = 0.375p * abs(ddt(v(clk)))` in a B source. In a start-up at slow_cold with no load (third cut,
schematic, a copy of the deck with the source's current saved) that expression returned 53 mA for
0.4 ns at one falling edge, about 23 pC where 0.45 pC was due. vout fell by 0.23 V in that step and
the run ended 3.6% high. Fix: the current is now 0.375 times the current of 1 pF on the clock pin,
taken through a 0 V source, which the solver integrates like any other capacitor, so each edge
carries its charge exactly. A first version put the 1 pF on a copy of the pin made by an E source;
when the clock gate of the iq and trim_hold benches opened, the copy had no capacitance of its own
to slow the edge, and those runs stopped with "timestep too small" at the switch. The capacitor now
sits on the pin itself.

## Small-step ring bench

benches/pm_ring.sp starts at one point of the margin grid, adds a tenth of the load in 10 ns and
prints the rebound over the dip, both against the level at the end of its window. meas keeps seven
digits, which is 1 uV at 1.2 V, and the dip at 10 uA with 1 uF is about 33 uV, so the deck measures
an E source that reads vout less 1.2 V in millivolts (the same run read 0.273 through vout itself
and 0.294 through the difference). The points with small board capacitors ring near 2 MHz and need
a 5 ns step limit, which the rows set with step_max, and a settle of 10 us instead of 60 us to keep
them short.

## The 1 uF start-up and its time-out

`make slow_trim` (2.6 ms of transient at tt with 1 uF and slow_trim high) took 18 minutes on one
core with the second cut. On the third cut it stopped at the configuration's 45-minute time-out
twice: once while two CI runs shared the machine, and once with only `make plots` beside it. The
clock-pin capacitor of the edge charge adds about 60% of time points to the start-up at 100 pF
(the startup bench's 34 runs took 741,659 points in CI run G against 458,109 in CI run F), and the
2.6 ms run has more than 10,000 clock edges. With the edge charge as a triangle (next
section) the configuration's time-out is 120 minutes, and the two cases of `make slow_trim` (1 mA
and 10 uA) finished in parallel in 1683 s, beside a CI run.

## Edge charge of the start-up decks as a triangle

The current of 1 pF on the clock pin made the solver follow a 1 ns tail after every clock edge, and
the startup bench's runs took about 60% more time points than with the earlier B source. In the
startup and slow_trim decks, where the clock runs through the whole record, the edge charge is now a
2 ns triangle on the clock's own edges, drawn from vout and scaled with it. A first version drew
0.45 mA peaks at a fixed size; with vout still at ground it pulled vout 15 mV below ground and
moved the release of rst_n 1.1 us later at tt. Scaled with vout, the start-up at tt (1 mA, 100 pF,
nominal) took 14,010 time points against 21,976, released rst_n at 8.65 us against 8.56 us and
ended on code 16 with 0.170% against 0.132%. The error is read 16.4 us after done in place of
16.9 us, inside the tail of the gate network. The iq and trim_hold decks keep the 1 pF, because
their clock stops with trim_done, and vin_ramp was not changed.

## First strobe against its settled level

The startup deck cannot give vout's settled level at code 16, since the code moves right after the
first strobe. benches/first_strobe.sp runs the same start-up (1 mA, 100 pF, slow_trim low) and
stops the bench clock after the first strobe: a latch in the bench is set when cmp_clk first rises
after rst_n, and a second one opens the clock's switch once the bench clock is low again, so the
strobe keeps its whole high phase. The rising edge that would write the next trial code never
comes, so the code stays at 16 with busy and the search sink on, as during the real wait. The edge
charge stops with the clock.

Both readings are averages over windows with no clock edge in them: the 200 ns before the strobe,
as in the startup deck, and 199 to 200 us, long after the clock has stopped. The loop's error at
the strobe is mostly cz still off the gate's level, which rz cz takes out with 28 us, and the fixed
tap overshoots near 50 us on the way, so a reading at 100 us came out 0.05% to 0.08% lower than one
at 300 us, while one at 200 us lies within 0.003% of it at tt. In copies run to 300 us, one whose
clock stopped 0.3 us before the strobe, so that no strobe came, read the shortfall as 0.053% (tt)
and 0.068% (slow_cold) against 0.068% and 0.083% with the strobe: the strobe's own kickback adds
about 0.015%. The CI run of commit 3eee483 read the deck to 300 us, 73,323 time points over the
three corners; to 200 us, the CI run of commit e2d1694 took 52,923. A first version of the deck cut the strobe short within
nanoseconds and read the settled level at 99 to 100 us; its figures differ from these by up to
0.08%.

Once the clock stops the solver takes long steps, so a run costs little more than the start-up up
to the strobe. If the code is not 16 at the end the deck prints no shortfall, and the row fails.

## Comparator sweep span

The comparator deck held the fixed tap 10 mV below vref and stepped it 0.25 mV every 2 us to 10 mV
above and back, 344 us at a 5 ns step limit, about 104,000 time points a run. Nominal trip points
lie within 0.125 mV of vref at tt and fast_hot, so the rows of signoff/ambro.toml now sweep 5 mV
either side (184 us, 54,566 points at tt), and the seeds configuration sets 10 mV with its 30
samples, whose trip points spread over several mV. A trip point outside the span gives no crossing
and the run fails.
