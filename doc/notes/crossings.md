# Crossed corners and long runs

These runs sit outside CI, because each takes from several minutes to an hour. Each is a make target
that keeps what `signoff sim` printed, its exit status and its wall time in build/runs/TARGET.log.
All figures below come from the schematic. The crossings ran on the second-cut amplifier (three
times the first cut's bias, Cc 4 pF, the 10 pF lead capacitor), and so did the slow_trim
start-up, which the notes compare with its run on the earlier K = 6 amplifier. The comparator run
does not hold the amplifier.

## Comparator offset over 30 seeds

`make comparator_seeds` runs the comparator bench with 30 mismatch samples at tt and at fast_hot,
and once with nominal devices at each (benches/comparator_seeds.toml). It took 4087 s on 2 cores.
The rising and falling trip points are read in 0.25 mV steps, so each figure carries a 0.125 mV
quantization.

| Corner | Nominal trip up, down (mV) | Sigma up (mV) | Sigma down (mV) | Mean less and plus 3 sigma, up (mV) | Sigma of hysteresis (mV) |
|---|---|---|---|---|---|
| tt | +0.125, -0.125 | 1.624 | 1.609 | -4.69 to +5.05 | 0.117 |
| fast_hot | -0.125, -0.125 | 1.968 | 1.968 | -5.67 to +6.14 | 0.000 |

The trip points of every sample lie between -4.625 mV and +3.375 mV, well inside the 10 mV sweep.
The rows cmp_trip_up_sigma and cmp_trip_down_sigma (at most 1 mV) are missed at both corners.

The spread is larger than the 1.2 mV that the design review estimated for high VIN (finding 8), and
two to two and a half times the 0.79 mV of the input pair alone (0.56 mV for each device). We think
the weak-inversion preamp has too little gain to hide the StrongARM's own offset, but this is not
analysed yet. The trimmed output is vref over the fixed-tap ratio of 0.499, so an offset at the tap
appears doubled at vout. At fast_hot the mean plus 3 sigma of 6.14 mV moves vout by 12.3 mV, which
is 1.02% of 1.2 V and more than the whole 1% budget of trim_error. Note that trim_error holds only
10 samples at each corner.

### Attempts at the offset

Each attempt gave one group of matched devices four times the area at the same W/L, so its own
mismatch halves and its gain, bias and operating point stay put, and ran `signoff sim
benches/comparator_seeds.toml comparator` on a scratch copy (30 samples, schematic). Diode-connected
copies of the devices at their bias, also over 30 samples, read a threshold spread of 0.76 mV for
the input pair (16 um / 4 um), 4.1 mV for the latch pair (4 um / 1 um) and 1.9 mV for the preamp's
diode loads (2 um / 20 um).

| Attempt | Change | Sigma up, down at tt (mV) | Sigma up, down at fast_hot (mV) |
|---|---|---|---|
| | second cut, as drawn | 1.624, 1.609 | 1.968, 1.968 |
| 1 | input pair 32 um / 8 um | 1.363, 1.318 (27 of 30 samples) | not run |
| 2 | preamp loads 4 um / 40 um and 2.8 um / 40 um | 1.487, 1.468 | not run |
| 3 | latch pair 8 um / 2 um | 1.426, 1.414 | not run |
| 4 | all three | 0.891, 0.905 | 1.197, 1.165 |

In attempt 1 three samples stopped with "timestep too small" at node xbias.enb, so its sigma
holds the other 27. Read as shares of the variance at tt, the input pair gives about 1.0 mV, the
latch pair 0.9 mV and the loads 0.75 mV, so the latch's offset is cut by the preamp's gain far less
than the preamp's gain near 15 would give. Every nominal trip point stayed at +0.125 and -0.125 mV.

Attempt 4 meets 1 mV at tt and misses it at fast_hot. It was not kept: with the larger input pair
the start-up at tt (`signoff sim signoff/ambro.toml startup --corner tt`, nominal devices) still
ended on code 16, but read 0.419% at 51 us against 0.143% before, and settled within 1% only at
47.1 us. We think the fourfold gate capacitance of the input pair kicks the fixed tap, which sits
next to the code-16 tap, when the preamp turns off at the end of the search, and the loop takes
tens of microseconds to recover. That breaks row trim_half_step (at most 0.2%) and eats the margin
of settle_time. A larger latch pair and larger loads alone (attempts 2 and 3 together, not run)
would reach about 1.3 mV at tt by the same shares. The rows stay missed, with 1.624 mV at tt and
1.968 mV at fast_hot as drawn.

## Start-up with slow_trim and 1 uF

`make slow_trim` runs benches/slow_trim.sp once at tt with nominal devices. It is the start-up bench
with slow_trim high (1024 clock cycles a bit), a 1 mA load, 100 pF on chip and 1 uF on the board
through 0.2 Ohm and an ESR of 20 mOhm. The record runs 50 us past done. On the second-cut amplifier
it took 1027 s on one core.

| Figure | Limit | Second cut | K = 6 amplifier with the RC gate load |
|---|---|---|---|
| final code (slow_trim_code) | 16 | 16 | 16 |
| trimmed error (slow_trim_error) | at most 1% | 0.118% | 0.205% |
| vout peak (slow_trim_peak) | at most 1.32 V | 1.245 V | 1.252 V |
| vout at the release of rst_n (slow_trim_reset) | at least 1.0 V | 1.095 V | 1.097 V |
| settle time (slow_trim_settle) | reported | 2578 us | 2579 us |

Every row is met. Done comes 2578 us after enable, and vout stays within 1% from then to the end of
the record, so the settle time is the search time.

The loop bench's board network also holds a 1 nH trace. With it, the run had not reached 250 us
after 23 minutes and was stopped. We think the trace and the 100 pF on chip ring near 500 MHz with a
Q of about 14 at every clock edge, which keeps the time step short. A scratch copy without the trace
reached 250 us in 4 minutes, so the bench leaves the trace out. It has no part in a trial that
settles over 512 us.

## Crossed corners

`make crossings JOBS=4` runs the bias, divider, comparator and start-up benches, the amplifier's
four short benches (psrr, loop, line and load_step) and the iq bench once with nominal devices, at
four corners that cross the ranges of the specification (benches/crossings.toml). The start-up
runs at 1 mA only.

| Corner | Process | VIN (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 | -40 | wcs |
| fast_hot_low | ff | 2.5 | 125 | bcs |
| slow_cold_bcs | ss | 2.5 | -40 | bcs |
| fast_hot_wcs | ff | 3.6 | 125 | wcs |

The rows are those of the specification and our own, judged with nominal devices. Where a row of the
specification has samples, benches/crossings.toml holds a nominal copy of it (crossing_line and so
on). The phase margin is the worst of the four ends of the grid (10 uA and 20 mA, with 1 fF and 1 uF
on the board).

| Row | Limit | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| bias_startup (us) | at most 10 | 0.73 | 0.83 | 0.79 | 0.80 |
| fix_ratio (%) | within 0.05 | -0.0043 | -0.0038 | -0.0079 | -0.0010 |
| crossing_psrr (dB) | at least 40 | no operating point | 47.3 | 48.6 | 43.2 |
| crossing_phase_margin (deg) | at least 35 | no operating point | 35.2 | 35.6 | 35.5 |
| crossing_line (%) | at most 0.5 | 0.026 | 0.001 | 0.010 | 0.017 |
| crossing_undershoot (mV) | at most 200 | no operating point | 123.8 | 88.5 | 136.6 |
| crossing_overshoot (mV) | at most 200 | no operating point | 128.2 | 103.5 | 142.0 |
| cmp_trip_up, cmp_trip_down (mV) | within 1 | run stopped | +0.125, -0.125 | +0.125, -0.125 | +0.125, -0.125 |
| vout_corners (%) | at most 1 | 0.32 | 0.10 | 0.17 | 0.21 |
| final code | 16 at tt | 16 | 16 | 16 | 16 |
| pretrim_error (%) | reported | 1.48 | 0.64 | 0.58 | 1.81 |
| startup_peak (V) | at most 1.32 | 1.229 | 1.236 | 1.237 | 1.228 |
| vout_at_reset (V) | at least 1.0 | 1.088 | 1.093 | 1.109 | 1.056 |
| crossing_settle_time (us) | at most 50 | 43.9 | 36.1 | 36.6 | 42.4 |
| vout_noload (%) | at most 1 | 0.058 | 0.247 | 0.063 | 0.262 |
| crossing_iq (uA) | reported | 22.0 | 44.2 | 26.7 | 36.5 |

Wall times on 4 cores were 1 s (divider), 6 s (bias), 31 s (line), 33 s (psrr), 104 s (comparator),
150 s (iq), 154 s (loop), 164 s (load_step) and 193 s (startup). The make target ends in an error,
because a run failed at slow_cold_high and the tt-only rows print as misses.

The rows code_nominal and trim_half_step ask for code 16 and 0.2% at tt alone. They are printed at
the crossings too, since a corner given to `signoff sim` replaces each row's own, and trim_half_step
misses there (0.32% at slow_cold_high). They are not counted as misses of the crossings. For the same
reason noload_trim_error is judged at 1 mA.

### What missed

- **No operating point at slow_cold_high.** The psrr, loop and load_step benches stop before any
  figure, because gmin stepping, source stepping and the transient operating point all fail. The
  start-up bench starts and trims from zero at the same corner, and line, which solves its
  operating point at 2.5 V and then ramps VIN to 3.6 V, regulates there, so we think this is the
  solver and not the circuit. The first guesses in benches/nodeset.inc are typed out at tt,
  slow_cold and fast_hot only (amplifier notes, section Operating point of the whole core at full
  VIN), so at 3.6 V the benches take the guesses of fast_hot. Guesses typed out at this corner
  have not been tried.
- **Comparator run stopped at slow_cold_high.** The transient stopped at 233 us, on the falling half
  of the sweep, with "timestep too small" at node xbias.enb. The cause is not found.
- **The quiescent current** is 44.2 uA at fast_hot_low. The iq limit of 40 uA is stated at the
  typical corner, where it is met; this row is reported only.

On the first-cut and K = 6 amplifiers the crossings also missed overshoot, the start-up peak and
the trimmed error, the last from a 45 us tail of the series RC gate load that moved the search to
code 20. The second cut has no such load, and the search ends on code 16 at every crossing.
