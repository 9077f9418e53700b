# Amplifier and loop notes

## Resistors written as R elements

The first cut of spice/ota.spice named its rppd resistors with an `r` prefix. The kit's rppd is a
subcircuit, so ngspice stopped at the netlist ("unknown parameter (vss)") in any deck that held the
amplifier. Fix: every kit resistor is an `x` instance, as in the other leaves.

## Gain lost to a gate load resistor

The first cut had 1 MOhm of rppd from VIN to the amplifier output, meant to place the gate pole above
the crossover with a large board capacitor. At tt, 3.3 V, with the amplifier and pass device on an
ideal divider (a scratch deck, schematic), fb sat 19 mV below vref at 20 mA and 6.5 mV below at 10 uA:
the resistor set the output resistance, and the gain from fb to the gate was about 80. The output of
the regulator moved 37 mV between the two loads. Fix: the resistor is gone. In the same deck the
error at fb is now 0.7 mV at 20 mA and 0.08 mV at 10 uA, and a 10 uA to 20 mA step with 1 us edges at
100 pF gives 162 mV of undershoot and 168 mV of overshoot with no ringing left after 20 us. The
large-capacitor end of the phase-margin grid is left to the loop bench.

## Slew current far below the class-AB target

In that load step the gate falls at about 0.6 V/us, which is some 3 uA into the gate and Cc, where the
plan asks for 200 uA on a 50 mV error. The recycling boost does not yet lift the mirror gates enough.
Not fixed in this first cut; the undershoot rows carry it.

## Operating point of the whole core at full VIN

With the whole analog core, ngspice's operating point at full VIN failed at every step (gmin
stepping, source stepping, transient op), with NaN node voltages, in the loop, psrr, load-step and
line benches. Several nodes are defined only by leakage while the search is idle (the comparator's
preamp and the ip node behind its off foot switch), and the latches are bistable. Removing one part
of the comparator at a time did not help; removing the comparator let source stepping finish on a
wrong state. Fix: tools/gen_nodeset.tcl runs benches/settle.sp (a start-up transient at 1 mA at each
corner) and types out benches/nodeset.inc, a first guess of every node picked by the supply at t = 0;
the benches add a 1 TOhm shunt on each node (rshunt). With both, the operating point at tt took about
1 s, at 10 uA and at 20 mA. Each bench still checks the search sink and the code in its own solution.

## Start-up overshoot to 1.5 V

Run startup@tt (schematic, 1 mA, 100 pF): vout peaks at 1.501 V, against the 1.32 V limit of the core
logic (own row startup_peak). A scratch copy of the same deck with the gate saved shows the cause:
once ready releases the gate pull-up (3.9 us), the amplifier pulls the gate from VIN at about
0.5 V/us, and the pass device charges 100 pF at about 1 V/us. When vout crosses 1.2 V the gate is
still falling, and the amplifier's pull-up (the slew limit of the note above) turns it round only
after vout has passed 1.5 V. Not fixed in this first cut. The fixes to weigh are a working class-AB
pull-up and a soft start of the amplifier's reference input from ready. Fix (second cut): with three
times the bias and the faster loop, the peak is 1.236 V at fast_hot and 1.243 V with a 1 us VIN ramp
(a clean clone's CI run of commit 87ba7ea, schematic).

## Trim error at no load

Own row noload_trim_error, startup at tt with load_ma = 0 (schematic). In `signoff sim` before the
1 TOhm shunt was added to the options, the search landed on code 16 as at 1 mA and vout read
1.2134 V, 1.12% high, 5 us after done; at the last strobe, with the 100 uA search sink still on, it
read 1.2066 V. In the whole signoff run with the shunt it read 1.3015 V (8.46%), again at code 16,
with the strobes within 0.2 mV of the earlier run. When done turns the sink off, the pass device
still gives 100 uA into 100 pF; the slow pull-up lets vout rise, and only the 2 uA of the divider
takes it back down, so the figure 5 us after done depends on how far the gate has come back.
Not fixed in this first cut; it has the same cause as the start-up overshoot. Ending the sink
through a ramp, or a bleeder while the search runs, are the other fixes to weigh. Fix (second cut):
the same change brings it to 0.043% at tt (a clean clone's CI run of commit 87ba7ea, schematic, read 51 us after en).

## Second cut of the amplifier

Every branch of the amplifier now runs at three times the first cut's current, set by a narrower
reference diode, with K = 6 in the recycling mirrors, Rn = 4.6 kOhm, Rp = 2 kOhm, C1 = C2 = 40 pF
and rboost = 50 kOhm. Cc is 4 pF, and a 10 pF capacitor from vout to the top of the tap ladder
adds a lead of up to 19 degrees near 70 kHz. The quiescent current rose from 13.8 uA to 30.5 uA
at tt (run iq@tt, schematic, nominal devices), inside the 40 uA limit and over the 20 uA stretch
goal. Figures below are from `signoff sim` with nominal devices on the schematic unless a run with
samples is named. The margin table over the grid is in the loop notes.

| Figure (nominal, worst of tt, slow_cold, fast_hot) | First cut | Second cut |
|---|---|---|
| Undershoot, 10 uA to 20 mA in 1 us | 213.6 mV (fast_hot, with samples) | 122.1 mV (fast_hot) |
| Overshoot, 20 mA to 10 uA in 1 us | 249.2 mV (fast_hot, with samples) | 125.7 mV (fast_hot) |
| PSRR at 10 kHz, 20 mA | 54 dB (tt) | 44.1 dB (slow_cold) |
| Phase margin, 72 points of the grid | -1.3 degrees (with samples) | 25.1 degrees (slow_cold, 30 nF, 10 uA) |
| vout peak at start-up | 1.574 V (fast_hot) | 1.245 V (tt, no load) |
| Trim error at no load | 8.46% (tt, 5 us after done) | 0.21% (fast_hot, 51 us after en) |

## Attempts at the phase margin

The margin is lowest where the output pole of the board capacitor meets the pole of the gate
node: 3 nF to 30 nF at 10 uA, 30 nF to 300 nF at 200 uA and 300 nF to 1 uF at 20 mA, with the
crossover between 40 kHz and 200 kHz. Below that range the gate pole is dominant and above it the
output pole, and both ends hold more than 40 degrees. Each attempt below was run over the 24
points of the grid (loop bench, nominal devices); the worst point is given.

1. Series RC from the gate to VIN (0.5 MOhm with 45 pF, then 90 pF), first-cut bias. The margin
   went from -0.2 to 34.0 degrees at tt (45 pF) and to 37.4 degrees over tt and fast_hot (90 pF),
   because the gate impedance above the RC zero no longer grew. It fell short because the RC
   makes a pole-zero doublet with a 45 us time constant: the start-up at tt ended at code 20 with
   the output 1.6% high after 200 us (runs startup@tt and iq@tt), so the rows that were met
   failed. Removed.
2. No gate load, first-cut bias: 8.7 degrees (slow_cold, 30 nF, 10 uA). Halving rboost to
   75 kOhm to lower the main-path gain: 15.8 degrees, with PSRR down to 34.0 dB at slow_cold
   and overshoot up to 214 mV. Not kept.
3. Three times the bias with a resistor from the gate to VIN (300 kOhm and 600 kOhm): 26.5 and
   18.0 degrees, but the DC gain fell so far that the start-up peaked at 1.78 V and the search
   ended at code 21 with 2.1% error at tt. Not kept.
4. Three times the bias with no gate load: 5.6 degrees. A nulling resistor of 20 kOhm or 50 kOhm
   in series with Cc made the 20 mA end unstable (-31 degrees at 20 mA and no board capacitor).
5. Lead capacitor across the upper run of the divider, on fb first and then on the top of the
   tap ladder, with Cc raised to 4 pF: 25.1 degrees (this cut). On fb, the capacitor let the
   mux tree's last switching hold fb 9 mV high for several microseconds, so it was moved.

The remaining 10 degrees need the gate node's impedance lowered in the middle of the range
without a slow doublet. A source-follower buffer between the amplifier and the pass gate was
reviewed on paper and is not built, because it cannot bring the gate down to 0.8 V at slow_cold
and 2.5 V (design review, Proposed gate buffer). A gate RC with a time constant of 1 us or less
was run again on the second cut (rz 200 to 400 kOhm, cz 10 to 20 pF, Cc 5 pF): 24.6 to 28.9 degrees at
300 nF and 10 uA at slow_cold, because its zero then lies above the crossovers that need it.

The third cut (loop notes, Third cut) takes attempt 1's series RC again, at 400 kOhm and 70 pF,
with the second cut's bias, so the doublet's tail is less than half of attempt 1's, and a switch that
keeps cz on the gate while the start-up moves the gate. With 3 kOhm in series with Cc it meets
the margin over the 216 values with the extracted amplifier.

## Settling after done

With the lead capacitor, vout dips by up to 2.5% just after done and recovers in about 10 us
(run startup@tt, schematic, a scratch copy of the deck with the gate and fb saved); fb rises by
about 9 mV at the falling edge of the search's load signal while vout falls. The cause is not yet
traced. The start-up bench now reads the trimmed output 51 us after en, where the settling row
ends, rather than 5 us after done, and the ramp bench reads it 15 us after done.

## Gate drive

Bench drive (schematic, 1 mA, 100 pF) measures the current from the amplifier's output into the
pass gate. With the first cut's bias and the series RC gate load, a 50 mV step of vref gave
7.7 uA of sink and 6.1 uA of source at tt, and a 50 mV step of vout in 20 ns through C1 and C2
gave 11.4 uA and 9.5 uA. The plan asks for 200 uA on a 50 mV error. The attempts:

1. Three times the bias (this cut): 9.6 uA sink and 8.4 uA source at tt, 9.2 uA and 7.7 uA at
   slow_cold; through C1 and C2, 21.9 uA and 17.2 uA at tt (run drive at the three corners,
   schematic, nominal devices).
2. K = 12, with x3a and x4a at half width on top of this cut's bias: 10.5 uA and 9.1 uA at
   tt, with the output branches at twice the current. Not kept.
3. The first cut's bias with the series RC gate load, as above: 7.7 uA and 6.1 uA.

A 50 mV step moves the weak-inversion quad by a few times its bias, and the source resistors of
the recycling mirrors hold the boost back, so the peak stays near the standing current of the
output branches. Reaching 200 uA at this quiescent current needs an output stage whose current
follows the error, such as adaptive biasing of the output branches, which adds a loop and goes
to an architecture review first. The load-step rows are met without it, because C1 and C2 and
the 4 pF Cc carry the fast part of the step.


## Attempts at the amplifier's current budget

The plan gives the amplifier 8 uA, and row ota_iq of signoff/ota.toml holds it to that. The
second cut draws 25.2 uA on the extracted layout and 26.0 uA on the schematic. We ran the second
cut's network at three bias levels, set by the width of the reference diode xbn, with the same
device sizes everywhere else (`signoff sim` of ota_dc at tt for the current, and of load_step at
tt, slow_cold and fast_hot for the steps, schematic, nominal devices; the 3x steps are those of the
second-cut table above):

| Bias (xbn width) | Amplifier current at tt | Undershoot, worst | Overshoot, worst |
|---|---|---|---|
| 3x (1.33 um, this cut) | 26.0 uA | 122.1 mV (fast_hot) | 125.7 mV (fast_hot) |
| 2x (2 um) | 17.0 uA | 141.8 mV (fast_hot) | 161.3 mV (fast_hot) |
| 1x (4 um) | 8.16 uA | 176.8 mV (fast_hot) | 237.2 mV (fast_hot) |

1. 3x bias, this cut: 26.0 uA, every load-step row met with margin.
2. 2x bias: 17.0 uA, still twice the budget. The steps stay within 200 mV on nominal devices,
   with less room for the mismatch samples of the locked rows. The loop bench was not run.
3. 1x bias, the first cut's current: 8.16 uA, just over the budget, and the overshoot reaches
   237 mV at fast_hot (204 mV at slow_cold, 213 mV at tt), so the overshoot row fails.

With this network the output branches' standing current sets how fast the gate is pulled back
after the load falls, so the budget and the 200 mV overshoot cannot both be met. Even at 1x the
level shifters and the recycling mirrors take more than 8 uA. The budget stays missed at 3x,
which the regulator's own iq row (at most 40 uA) allows.


## Attempt at a third cut: the main path's gain cut against C1 and C2

The second cut loses its margin where both the gate and vout integrate, between the gate pole
and the zero that C1 and C2 make against the main path (loop notes). The attempt lowered the
main path's transconductance, which moves that zero down into the band of crossovers, and kept
the Ft&Fc path at full strength. It added no stage, loop or pin. It met phase_margin on the
schematic, but broke the trim at no load and left the overshoot without margin, so it is not
kept: spice/ota.spice and spice/pass.spice are the second cut. The netlist stands in the
history as the commit "Third-cut amplifier".

| Change | Value | Reason |
|---|---|---|
| Input attenuator xrref, xratt | 59 kOhm in series with ref, 130 kOhm from the inner ref (refi) to fb | The amplifier sees 0.37 of the difference between the tap (150 kOhm) and the reference pin. The series arm keeps the pin's swing to about 3% of the fb error. |
| Supply feedforward xcx, xrx | 16 pF from VIN through 50 kOhm into the fold node fr | Cc ties the gate to vout, so the gate follows VIN ripple only if the amplifier drives Cc's current. With a third of the gain that current needs an error of about 25 mV/V at 10 kHz. The branch supplies it without an error. |
| Rp, Rp_l | 3 kOhm (was 2 kOhm) | C2's current lifts MyP's VSG further when the load falls. |
| MyP | 38.5 um (x5 keeps 40 um) | With 0.37 of the gain the systematic offset of the unequal drains of x5 and MyP doubles at vout. 38.5 um puts code 16 back at 1.200 V at tt. |
| Cc (pass.spice) | 5 pF (was 4 pF) | Lifts the points with small board capacitors and 20 mA. |

It adds no current (ota_dc reads 26.0 uA at tt on the schematic, as before) and 10,600 um2 of
MIM. Drawn with the packed floorplan, the block was 203 um by 355 um (72,160 um2), with DRC clean
and LVS matched (layout notes).

Figures on the schematic with nominal devices, worst of tt, slow_cold and fast_hot
(`signoff sim ... --schematic --samples 0` on the commit "Third-cut amplifier"), except the loop
grid, which ran with its three samples:

| Figure | Second cut (CI run D) | Attempted third cut |
|---|---|---|
| Phase margin, 216 values | 24.3 deg (extracted) | 36.6 deg (slow_cold, 1 uF, 200 uA) |
| Undershoot, 10 uA to 20 mA in 1 us | 141.9 mV | 142.6 mV (fast_hot) |
| Overshoot, 20 mA to 10 uA in 1 us | 138.3 mV | 185.4 mV (fast_hot); 192.6 mV extracted |
| PSRR at 10 kHz, 20 mA | 44.3 dB | 47.2 dB (fast_hot) |
| Trimmed error at tt, 1 mA | 0.143% | 0.009% (code 16) |
| Trimmed error at tt, no load (row noload_trim_error) | 0.018% | 1.08% (code 13), peak 1.569 V |
| Model's overshoot (row model_overshoot) | 145.1 mV | 229.1 mV (fast_hot), 23% over the transistors |

Why it fell short:

- No load. During the search the MSB trial raises vout by 3.2%. With a third of the gain the
  amplifier answers the trial's error with a third of the current, the gate overshoots while
  the pass device runs near weak inversion, and vout peaked at 1.569 V. The search then ended
  on code 13. Without the supply feedforward the peak was 1.324 V and the error 1.15%, and
  without the attenuator (feedforward kept) 1.471 V and 0.68%. The 16 pF on fr holds the fold
  node for about 0.8 us after a large swing, so both parts add to the peak.
- Overshoot. The lower gain pulls the gate back more slowly after the load falls: 185.4 mV at
  fast_hot on the schematic and 192.6 mV extracted with nominal devices, too close to 200 mV
  for the five mismatch samples. The real-number model reads it 23% high.
- Start-up at slow_cold, 1 mA: ngspice stopped with "timestep too small" at node ip_rst when the
  vout detector of reset_gen flipped. A wire-load estimate of 10 fF on that node let the run
  finish (code 16, 0.27%). The second cut did not meet this stop in CI run D.

### Steps within the attempt

Each line was run over the 24 points of the grid at slow_cold, tt and fast_hot on the schematic
with nominal devices unless it says otherwise.

1. Attenuator of about 0.4 as a single resistor between ref and fb, Cc 4 pF: worst point 34.2
   deg (tt, 3 nF, 20 mA), but PSRR fell to 35.1 dB at fast_hot (the Cc ripple current above).
2. With 10 pF from VIN straight into fr: PSRR 52 to 62 dB, but the margin fell to 16.3 deg,
   because the capacitor put a pole on the fold node near 5 MHz. A 50 kOhm series resistor
   removed it: 35.3 deg, PSRR 48 dB.
3. Cc 5 pF and the single resistor at 0.41: 38.5 deg nominal and 37.1 deg with samples over the
   216 values, PSRR 45.6 dB with samples, overshoot 176 mV. The resistor loaded the reference
   pin: in a start-up at tt with MyP at 38 um, vref moved by 4 mV after done and the search
   ended on code 24 with 2.4% error. The series arm replaced it.
4. Attenuation of 0.27: 39.3 deg, but the overshoot reached 217 mV at fast_hot. Rp at 8 kOhm
   brought it to 172 mV and the margin to 35.0 deg, Rp at 3 kOhm to 183.5 mV and 37.7 deg.
5. Source degeneration of the input quad and its level shifters (22 and 33 kOhm) in place of the
   attenuator: 27.7 and 29.3 deg, because the level shifters follow the inputs and the quad's
   gain falls less than the resistor suggests.
6. Against the no-load peak, the feedforward's resistor at 200 kOhm: peak 1.386 V and code 13,
   with PSRR down to 41.0 dB; 200 kOhm with 20 pF: 1.484 V.

A cut of the main path's gain cannot be made without a pull-up that answers large errors on
its own, which is the gate drive below.

### Gate drive in the attempted third cut

Bench drive with nominal devices on the schematic of the attempt, worst of the three corners.
The attenuator cuts the drive too, since the drive rows step vref.

| Attempt | drive_sink | drive_source | Phase margin, worst nominal |
|---|---|---|---|
| Attempted third cut | 5.5 uA | 5.0 uA | 36.6 deg (with samples) |
| rboost 100 kOhm (was 50) | 10.3 uA | 8.8 uA | 31.9 deg (tt, 3 nF, 20 mA) |
| rdeg_a and rdeg_b cut to 1 kOhm | 4.0 uA | 3.7 uA | not run |
| rboost 200 kOhm | 18.9 uA | 15.5 uA | 19.7 deg (tt, 3 nF, 20 mA) |

The boost that lifts the drive is the main path's gain, so each step toward 200 uA costs the
margin. The 200 uA must come from a boost that is large only for large errors: a limited current
from the quad's difference that adds to the output branches once the error passes some tens of
millivolts. That is a new loop and goes to a review first. It is not built, and rows drive_sink
and drive_source stay pending. It is also what the attempt above lacked at no load.


## Attempt at a third cut with slew enhancement

This attempt follows the architecture's section "Gate node (third cut)": the main path cut against
C1 and C2 as in the attempt above, and a boost that adds current into the gate only for large errors.
It added a stage, a loop and the pin ready, so the concrete circuit went to a design review (design
review, Proposed third cut with slew enhancement). It was sized on the schematic before the review,
and drawn and modelled while the review ran. It is not kept, because of review
findings B1 and B2. The netlist and its benches stand in the history as the commit "Third-cut amplifier
with slew enhancement (attempt)", its layout (DRC clean, LVS matched, 210,315 um2) and its model (the
boost from a block run at each corner, model_agreement 3.95 to 4.89% against the schematic) as the
commit after it.

### Circuit

| Part | Devices | Reason |
|---|---|---|
| Main path | attenuator 59 kOhm and 130 kOhm (rhigh), feedforward 16 pF through 50 kOhm into fr, Rp 3 kOhm, MyP 38.5 um, Cc 5 pF | as the attempt above |
| Boost input | xb1 (fb) and xb2 (fbs), 20 um / 2 um, 0.5 uA tail; fbs fed from fb through 1 MOhm and tied to ref by 2 pF | the pair sees the error high-passed over 2 us, so never the main path's rest error |
| Dead zone | e0 gets I1 - 1.4 I2, f0 gets I2 - 1.4 I1, each into a diode | each side starts at n Vt ln 1.4, 9 mV at -40 C, 12 mV at 27 C, 16 mV at 125 C |
| Sink chain | x8, x8, then x5 (160 uA), later x1 (32 uA) | current rises from zero at the edge |
| Source chain | x8, x8, x5 (160 uA), through a 1:22 copy of the pass with its gate on out | fades as the pass current falls |
| Arming | latch reset by ready low, set by ready high with the sink excess under 0.1 uA | both outputs clamped off and fbs held at ref until fb first enters the dead zone |

### Hand analysis against the plan's rules

- Loop bound. At the dead-zone edge the pair gives (k / (1 + k)) It / (n Vt) = 8.3 uS, times 320 is
  2.7 mS. The boost bench gave 1.5 mS at tt between 30 and 60 mV. With alpha C = 35.5 pF, beta 0.5, a
  turn-off of 40 ns and tau_i of 1.5 ns at 1 mA, the bound reads 0.87 at 1 mA and about 1.9 at
  10 uA, and the review's count with the on time of 76 ns gives 1.6 to 2.1. The bound allows
  0.37 mS at 1 mA and 0.17 mS at 10 uA at these delays. The x1 sink chain (0.49 mS, 29 ns off)
  meets it at 1 mA (0.2) but not at 10 uA (0.55).
- Rise from zero. The excess node is a difference of currents, so nothing flows below D.
- Source stop. The 1:22 copy caps the source current at I_pass / 22, 45 uA at 1 mA and 0.1 uA at the
  divider's 2 uA, so it also caps drive_source.
- Rest error. AC coupling leaves the boost's own offset, which the review put at 3.1 mV sigma
  against D = 9 mV at -40 C.
- Enable and start limit. Zero until armed, about 1.4 uA added at tt.
- Supply feedforward. Unchanged from the attempt above, which the plan rules out (review B4).

### Figures

From `signoff sim signoff/ambro.toml BENCH --schematic --samples 0` on the attempt's netlist, nominal
devices. Variant A has the x5 sink chain, variant B the x1 sink chain. The second cut's column is the
schematic with nominal devices too (second-cut table above), except its trimmed errors, which are
from CI run E with the extracted amplifier.

| Figure | Second cut | Variant A | Variant B |
|---|---|---|---|
| Boost bench, sink at -30 / -60 mV, tt | none | 39.4 / 84.3 uA | 12.7 / 26.6 uA |
| Boost bench, source at +30 / +60 mV, tt | none | 18.3 / 37.2 uA | 18.2 / 37.2 uA |
| Boost bench, off time at 60 mV, sink / source, tt | none | 39 / 54 ns | 29 / 54 ns |
| Undershoot, worst of three corners | 122.1 mV | 146.1 mV (fast_hot) | 145.3 mV (fast_hot) |
| Overshoot, worst of three corners | 125.7 mV | 157.3 mV (fast_hot) | 158.2 mV (fast_hot) |
| drive_sink / drive_source at tt | 9.8 / 8.5 uA | 53.0 / 12.9 uA | 16.4 / 13.3 uA |
| Phase margin, worst nominal point | 25.1 deg | 36.1 deg (slow_cold, 1 uF, 200 uA) | same main path |
| PSRR at 10 kHz, worst | 44.1 dB | 46.5 dB (tt) | not run |
| Trimmed error at tt, 1 mA / no load | 0.143% / 0.018% | 0.023% / 0.52% | 0.028% / 0.42% |
| Start-up peak at tt, 1 mA / no load | | 1.230 / 1.260 V | not read |
| Tap step 16 to 24, vout's whole swing for a 38 mV change | | 175 to 286 mV | 51 to 120 mV |
| Tap step, vout peak to peak 2 to 4 us after it, worst | | 94 mV (tt, 10 uA) | 21 mV (fast_hot, search sink on) |

The tap steps came from the ring bench of the attempt, which loads the new code by a 50 ns busy pulse
at 1 us (or with the search sink on), and whose operating point failed at slow_cold with a load. The
small load steps at the three worst points of the margin table read 0.327, 0.295 and 0.002 for the
rebound over the dip against the 0.350 of a 35-degree loop.

### Why it fell short

- The boost's own loop through C1 and C2 rings (B1). A tap step of 38 mV at vout swung vout by 51 to
  286 mV with either chain, so the trial steps that the boost was meant to settle got worse.
- The attenuator draws DC current from the tap (B2), so the trim no longer cancels the main path's
  rest error: 0.42 to 0.52% at no load against 0.02% on the second cut.
- The trial steps reach fb as about 10 mV (B3), under the dead zone, and the cut main path closes the
  last part with a time constant of 1.0 us, so the tap-step ring row (1 mV from 2 to 4 us) is missed
  by a factor of 2 to 20 even where the boost stays quiet.

A next attempt needs the cut made without current in the tap (a lower transconductance of the quad,
which means re-biasing the whole amplifier), a boost whose delay near the dead-zone edge is a few
nanoseconds or whose slope follows the pass device's gm, and the trial steps either walked one code
per clock or made large enough at fb to fire the boost.

### Third attempt: the cut at the follower outputs

Review finding B2 is removed by cutting the gain where no current can reach the tap. The quad's
sources now sit on a divider between the two level-shifter outputs, sr (one VSG above ref) and sf (one
VSG above fb), in the order sr, sources of the ref-gated pair, sources of the fb-gated pair, sf. Since
sf - sr equals fb - ref, a pair whose sources sit a share p along the divider sees (1 - p) of the error
on the fb side and p on the ref side, and both followers supply the divider's current. The quad
devices are 10 um wide against the divider's drop, which keeps the amplifier near 26 uA. The boost
keeps the x1 sink chain, with k = 1.25 (D of 6, 8 and 10 mV at -40, 27 and 125 C, for finding B3)
and fbs low-passed to vss, so that the comparator's kick on vref does not reach the pair. The
netlist stands in the history as the commit "Third-cut amplifier, third attempt". Figures are from the
schematic with nominal devices.

| Cut at the quad | Worst margin of 45 grid points | Where |
|---|---|---|
| 0.37 | 31.2 deg | slow_cold, 1 uF, 200 uA |
| 0.28 | 34.8 deg | slow_cold, 1 uF, 200 uA |
| 0.25 | 36.0 deg | slow_cold, 1 uF, 200 uA |
| 0.22 | 37.9 deg | slow_cold, 1 uF, 200 uA |

The divider cut needs about 0.25 where the attenuator needed 0.37 (the attenuator also loaded fb,
which moved the lead network). The points at slow_cold with 20 mA found no operating point with the
first guesses of the attempt and are not in the table.

| Figure | Cut 0.22, k 1.4, fbs to ref | Cut 0.25, k 1.25, fbs to vss |
|---|---|---|
| Undershoot / overshoot, worst | 148.5 / 133.7 mV (fast_hot) | 150.9 / 124.1 mV (fast_hot) |
| PSRR at 10 kHz, tt / fast_hot | 46.1 / 39.2 dB | 47.6 / 39.8 dB |
| Trimmed error at tt, 1 mA / no load | 0.003% / 0.69% | 0.061% / 1.83% |
| Settling at tt, no load | 39.5 us | 51.0 us |
| Boost bench at tt, sink / source at 60 mV | not run | 24.8 / 35.1 uA |
| Tap step, peak to peak 2 to 4 us after it | not run | 2.5 to 24.9 mV (tt and fast_hot) |

PSRR at slow_cold found no operating point with the attempt's first guesses in both columns. With
the feedforward at 10, 20 and 24 pF instead of 16 pF (cut 0.25), PSRR at fast_hot read 34.6, 36.4
and 32.4 dB, so 16 pF stays near its best, at a narrow optimum.

Why it fell short:

- PSRR at fast_hot falls under 40 dB once the cut is deep enough for the margin, because the loop
  gain at 10 kHz falls with it and the feedforward cannot make up the difference.
- At no load the trim ends high. When done turns the search sink off, the pass device still carries
  its 100 uA for the 60 to 125 ns that the boost needs to turn on, vout jumps about 66 mV (1.266 V),
  and only the divider's 2 uA takes it back down. The 1:22 copy in the source path caps the source
  side at I_pass / 22, 4.5 uA at 100 uA, exactly where it is needed (review finding B8).
- The boost's own loop is still past the bound (turn-on 50 to 125 ns), and the tap steps still swing
  vout by 54 to 156 mV for a 38 mV change (tt and fast_hot).

Two probes of the no-load trim, each a start-up at tt (`signoff sim signoff/ambro.toml startup
--corner tt --schematic --samples 0 --at load_ma=0,1`) on the third attempt's commit with one change
that is not committed:

- The search sink released slowly at done (its gate clamp Xsink_clamp at l = 100 um instead of
  0.45 um): 1.33% at no load instead of 1.83%, 0.035% at 1 mA.
- The source side fed from VIN without the 1:22 copy: the search ended on code 8 with a peak of
  1.335 V at no load, because the source side then parks the gate at VIN after a trial and vout
  stays high with nothing but the divider to pull it down (finding 17 of the architecture's second
  review).

This is the third recorded attempt at a third cut, after the attenuator cut and the slew-enhanced
cut above. What they show together: the main path's cut that the margin needs costs the PSRR and the
no-load trim, and a boost built from a 0.5 uA pair is too slow for its own loop. A design that meets
all of it needs a boost with nanosecond delay near its dead-zone edge (a biased driver whose output
devices rest a defined voltage below threshold, from a replica), a search sink that is released
slowly at done, and a source side that stops at a replica level rather than at a share of the pass
current.
