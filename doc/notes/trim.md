# Trim path notes

## Unknown outputs read wrongly in Icarus

Our first reset check of the controller counted thousands of unknown outputs while every output was a clean 0 or 1.
Icarus 13 evaluates `$isunknown({a, b})` with a concatenated argument as true inside `if` and `&&`, even when
every bit is known. A single signal as the argument works, and so does `^{a, b} === 1'bx`. We test each output
on its own, or use the reduction form.

## Search sink edge at load_n

A scratch start-up with a behavioural stand-in for the shifters stopped with "timestep too small" at the divider's
`load_n` node (tt, schematic). The stand-in dropped `load` from VIN to ground in under 100 ps. With a 10 ns edge the run
completes at every corner, and the divider itself was left unchanged.


## Fixed tap below its planned ratio

The static code sweep at tt (schematic, nominal devices, 1 mA, busy low) reads the fixed tap at
0.4969 of vout, where the plan puts it at 0.4990. Code 17 is then the highest code whose fixed tap
lies below vref (0.15 mV below), while the controller's search in the startup run ends at code 16,
so the own row code_static misses.

The divider is not the cause. The upper and lower runs are identical bars of 23.3 units, so the
fixed tap's ratio is (R + 33 u) / (2 R + 68 u) for a run of resistance R and a unit u. An error of
one unit in R moves it by 2e-6, and the end and contact resistance of the bars cancel from it to
first order. The divider alone at its operating point (1.2 V forced, scratch deck without the
configuration's node shunts) gives 0.499000 at tt, 0.499002 at slow_cold and 0.499001 at fast_hot.
The new bench `divider` (row fix_ratio) reads the fixed tap with its real neighbours at the
operating point: the trim mux at code 16, the comparator with its tail at VIN and the search sink off.

| Run, schematic, nominal devices | tt | slow_cold | fast_hot |
|---|---|---|---|
| `divider@CORNER`, fixed tap ratio | 0.49898 | 0.49898 | 0.49898 |
| `divider@CORNER`, fix_error_pct | -0.0044% | -0.0043% | -0.0038% |

The small offset from 0.4990 comes from the configuration's 1 TOhm node shunts (rshunt). The same
deck without them reads -0.0001% at tt.

The cause is the sweep's timing. Each code is loaded by a 0.5 us busy pulse and read 3.5 to
4.5 us after busy falls. The sink and the preamp's tail switch with load, vout swings from
1.37 V to 1.12 V and back within about 5 us, and the fixed tap follows vout through its 150 kOhm
and 2 pF. In a scratch run with one such pulse at tt the ratio was 0.4981 at 4.5 us after busy
fell and 0.4990 at 5.5 us. A scratch copy of the sweep deck with 12 us a code, read over the last
microsecond, reads the fixed tap at 0.49898 on every code and gives static code 16, with vout at
1.1995 V on code 16 (1.2023 V in the 6 us sweep, run `code_sweep@tt`, 1 min 11 s).

Fix: the sweep deck must read each code after vout has settled from its load pulse, for example
with a slot of 12 us. That change to benches/code_sweep.sp is not made yet, so code_static stays
pending.

## A string of 1000 units

We also tried the whole string as 1000 identical units (w = 1 um, l = 2.06 um, 599 Ohm at tt), so
that every ratio is a count of units. Without the node shunts the fixed tap then reads 0.4989996 at
every corner. In the signoff runs, however, the configuration's 1 TOhm rshunt on each of the
string's nodes (the units' and the model's own) loads the string along its length, and the taps
read about 0.023% low. The runs also took about 2.5 times as long. All runs below are at tt with
nominal devices, on the schematic, on a machine shared with other runs.

| Run | Bars and ladder | 1000 units |
|---|---|---|
| `code_sweep@tt`, wall and CPU time | 1 min 11 s, 72 s | 3 min 1 s, 180 s |
| `code_sweep@tt`, static code | 17 | 17 |
| `startup@tt` (two runs in parallel), wall and CPU time | 1 min 21 s, 155 s | 3 min 14 s, 372 s |
| `startup@tt`, trim_error_pct at 1 mA | 0.177% | 0.203% (row trim_half_step missed) |
| `divider@tt`, fix_error_pct | -0.0044% | -0.023% |
| `psrr@tt`, psrr_10k_db | 54.06 dB | stops on benches/nodeset.inc, which names the bars' nodes |

We kept the bars and the 68-unit ladder, which holds every code tap and the fixed tap.

## Start-up into a board capacitor at light load

With a board capacitor and a light load, the trim ended far from 1.2 V. At tt with nominal devices
and 10 uA, 100 nF on the board and slow_trim low gave a peak of 1.457 V, code 0 and 18.6% after
trim (a copy of the startup deck with the board network, `signoff sim` with the extracted
amplifier), and 1 uF with slow_trim high peaked at 1.417 V and still stood at 1.378 V 300 us in
(the same deck, run outside CI). The controller's bench around the model reproduced the 1 uF case:
code 3. Every strobe read the overshoot, and each trial bit was cleared while it lasted.

Cause: the tracking switch held cz (70 pF) on the gate until 2.8 us after good. A start-up into a
large board capacitor leaves the gate near ground when vout passes good, because the pass device
charges the capacitor at its full current (about 125 mA at tt). With 75 pF on it the amplifier
lifted the gate at about 0.7 V/us, far too slowly to stop the current before vout passed 1.2 V.
The regulator cannot sink, so only the load, the divider and the 100 uA search sink discharge the
overshoot, about 0.1 V/ms with 1 uF.

Fix, in the pass block:

- The switch now releases at good, but not before about 2.8 us after ready. The delay runs from
  ready, so a restart that finds vout already good still tracks the gate's fall.
- An NMOS follower from VIN (gate on the gate, source on cz) lifts cz behind a gate that rises by
  more than about 0.9 V. Without it, cz left near ground pulls the gate down through rz while it
  rises, and the 1 uF start-up at tt with no load peaked at 1.260 V and stood at 1.230 V 300 us in.

We also ran the design with no tracking at all. The 1 uF peak was 1.225 V, but at 100 pF and 1 mA
the search ended on code 18 (first strobe 2.6% low), because cz then lags the gate by 0.7 V at
good. Start-ups into 1 uF with the fix, run outside CI to 300 us (nominal devices, extracted amplifier):

| Corner, load | Peak | vout 300 us in |
|---|---|---|
| tt, 10 uA | 1.223 V | 1.193 V |
| tt, 20 mA | 1.215 V | 1.196 V |
| slow_cold, 10 uA | 1.220 V | 1.197 V |
| slow_cold, 20 mA | 1.210 V | 1.195 V |
| fast_hot, 10 uA | 1.254 V | 1.206 V |
| fast_hot, no load | 1.254 V | 1.209 V |

In the same runs (edge charge still through 1 pF on the clock pin) the 100 pF start-ups at
1 mA end on code 16 at the three corners, as before, and a restart with en low for 1 us at no load
still ends on code 16. `make slow_trim` on the fixed circuit ends on code 16 with 1 uF at 1 mA
(0.188%) and at 10 uA (0.224%). In CI run J the 100 nF case at 10 uA with slow_trim low peaks at
1.198 to 1.230 V over the three corners and ends 0.18% to 0.43% from 1.2 V (rows board_peak and
board_trim_error). The controller's bench carries the 1 uF case at 10 uA as slow_board_light, which
ends on code 16.

## First trim decision before the output settled

The controller strobed bit 4 eight plus eight clock cycles after rst_n, while the loop was still
bringing vout up to its level at code 16. On the circuits of commit 7f18cfa, bench first_strobe
(start-up at 1 mA and 100 pF with the clock stopped at the first strobe, so the code stays at 16
and vout settles there; `signoff sim`, nominal devices, extracted amplifier) reads the fixed tap at
the first strobe 0.181% (tt), 0.275% (slow_cold) and 0.141% (fast_hot) short of its settled level,
against the settling share of 0.1% in the plan's accuracy budget. vout itself was 0.90%, 1.48% and
0.52% short. A chip whose settled fixed tap at code 16 lies above the trip by less than the
shortfall keeps bit 4, every later trial lies above the trip, and the search ends on code 16 with
the preset error kept.

The row reads the fixed tap rather than vout because the comparator reads the fixed tap. It sits
next to tap 16 in the same ladder under the lead capacitor, so it carries the divider's lead as fb
does, and the part of vout's shortfall that the lead explains (vout approaching its level with the
lead's time constant while fb already stands near vref) does not move the decision. What does is
the loop's own error at fb, which still decayed at the first strobe.

Cause, in three parts:

- The wait. After rst_n the loop error decays with about 4 us at slow_cold (runs of the
  start-up deck outside CI, with the controller held in its first wait). Eight cycles of wait
  and eight of settling gave it 8 us.
- cz left below the gate's level. With 1 um devices the tracking switch's resistance at slow_cold
  (VIN 2.5 V, gate near 1.54 V) let cz trail the falling gate by 24 mV at good. From the release on,
  rz carried that step as a current that the amplifier had to supply, with the 28 us of rz cz. (The
  switch opens at good, 11.53 us in at slow_cold with nominal devices.)
- The dip after the search. When load fell at done, the comparator's preamp went dark and its tail
  node rose to VIN. The input devices' gate charge, about 0.1 pC, went into the fixed tap, the whole
  ladder stood 7 mV high, and vout dipped 3% and took 5 us to come back. That dip set settle_time,
  and the trimmed output was read inside its tail. A later done makes both worse.

Fix:

- rtl/trim_ctrl.sv waits 20 cycles after rst_n before the first trial, so the first strobe comes
  28 cycles (14 us at 2 MHz) after rst_n. The search now takes 66 cycles.
- The tracking switch's devices are 8 um wide. cz is within 1 mV of the gate at good at slow_cold.
- The comparator's preamp is biased whenever the bias runs (its foot switch is on at all times), so
  its tail node stays one VSG above the inputs and the input devices' gate charge never moves. Its
  1 uA now flows after trim too, so iq rises by about 1 uA (30.68 uA at tt, `signoff sim`).
- A 250 fF cap_cmim from VIN to the fixed tap, for the PSRR that the parked pair used to give (below).

The dark preamp had given the PSRR an accidental share. Parked with its tail node at VIN, the input
pair's channels coupled VIN into the fixed tap, and through the ladder that cancels part of the
loop's own supply ripple at 10 kHz. A first version of the fix held the tail node with a hold
device (twice an input device, gate on vref, switched on by load low) instead. The CI run of commit
fd458df, which had that hold and no capacitor, read 38.99 dB at slow_cold sample 2, 5 of 15 values
under 40 dB (run K: 44.2 dB at worst). The psrr bench at slow_cold with nominal devices (copies of the
run folder, plain ngspice runs) read 43.59 dB with the hold's switch kept off, and 39.18 to 39.24 dB
whenever the tail current flowed: through the hold, through the pair with its foot kept on, through
the pair with its loads pulled down, or through a 1.4 MOhm resistor from the tail node with the
hold off. With every gate of the comparator on an ideal 0.6 V it read 39.18 dB too. So 39.2 dB is
the loop's own figure at slow_cold, under the 40 dB row. A capacitor from VIN to the fixed tap now
gives the cancellation on purpose and in every state. With the hold version, 200 fF gave 43.5 dB,
250 fF 45.2 dB and 460 fF 55.3 dB at slow_cold, so the cancellation deepens towards about 18 um of
side, and 13 um (250 fF) stays short of it.

The hold version also stopped the code sweep at tt at 3.9 us, as the bias came up, on a too-small
time step at vref, with the hold's gate on vref and on vss alike; with the gate on the fixed tap it
ran. Keeping the preamp biased needs no new device, and the sweep runs.

After the fix, bench first_strobe reads 0.068% (tt), 0.083% (slow_cold) and 0.060% (fast_hot) for
the fixed tap, and 0.19%, 0.32% and 0.10% for vout (`signoff sim`, nominal devices, settled level
read at 300 us); CI run M, which reads it at 200 us, gives 0.068%, 0.084% and 0.060%. The startup
bench with nominal devices gives settle_us 40.55 us at tt, equal to done since the dip is gone,
and a trim error of 0.106% on code 16.

Attempts on the way, in runs of the startup deck outside CI (nominal devices, extracted amplifier), read
against runs with the controller held in its first wait to 200 us, through windows that took in
clock edges. The last row is the first version of the fix, with the tail hold:

| Change | First decision tt / slow_cold / fast_hot | trim_error at tt | settle_us at tt |
|---|---|---|---|
| none (8 cycles) | 0.164 / 0.260 / 0.118% | 0.170% | 40.9 |
| wait of 16 cycles | 0.074 / 0.128 / 0.057% | 0.274% | 44.8 |
| wait of 20 cycles | 0.055 / 0.097 / 0.042% | 0.403% | 46.8 |
| wait of 24 cycles | 0.045 / 0.083 / 0.033% | 0.643% | 48.8 |
| 8 um switch, 8 cycles | 0.158 / 0.231 / not run | 0.166% | 40.8 |
| 8 um switch and 20 cycles | 0.048 / 0.071 / 0.036% | 0.401% | 46.8 |
| the same and a tail hold | 0.053 / 0.067 / 0.036% | 0.109% | 40.6 |

A longer wait alone moved done into the dip, so the output read at the end of the startup deck
missed trim_half_step (at most 0.2% at tt), and settle_time grew by the full wait. The wider switch
alone halved cz's step at the first strobe but left the decay of the loop error. Only without the
dip does the longer wait cost nothing at the end of the search.
