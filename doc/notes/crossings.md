# Crossed corners and long runs

These runs sit outside CI, because each takes from several minutes to an hour. Each is a make target
that keeps what `signoff sim` printed, its exit status and its wall time in build/runs/TARGET.log.
All figures below come from the schematic, since nothing is drawn yet. The crossings and the
slow_trim start-up ran on the amplifier with K = 6, the 40 pF coupling capacitors and the series RC
gate load. The comparator run does not hold the amplifier.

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

## Start-up with slow_trim and 1 uF

`make slow_trim` runs benches/slow_trim.sp once at tt with nominal devices. It is the start-up bench
with slow_trim high (1024 clock cycles a bit), a 1 mA load, 100 pF on chip and 1 uF on the board
through 0.2 Ohm and an ESR of 20 mOhm. The record runs 50 us past done.

| Figure | Limit | Value |
|---|---|---|
| final code (slow_trim_code) | 16 | 16 |
| trimmed error (slow_trim_error) | at most 1% | 0.205% |
| vout peak (slow_trim_peak) | at most 1.32 V | 1.252 V |
| vout at the release of rst_n (slow_trim_reset) | at least 1.0 V | 1.097 V |
| settle time (slow_trim_settle) | reported | 2579 us |

Every row is met. Done comes 2579 us after enable, and vout stays within 1% from then to the end of
the record, so the settle time is the search time. The run took 1057 s on one core.

The loop bench's board network also holds a 1 nH trace. With it, the run had not reached 250 us
after 23 minutes and was stopped. We think the trace and the 100 pF on chip ring near 500 MHz with a
Q of about 14 at every clock edge, which keeps the time step short. A scratch copy without the trace
reached 250 us in 4 minutes, so the bench leaves the trace out. It has no part in a trial that
settles over 512 us.

With 512 us a bit the search at tt ends on code 16. The 100 pF start-up, with 4.5 us a bit, ends on
code 20 at every crossing (it was not run at tt for these notes). This fits the slow tail described
under Crossed corners.

## Crossed corners

`make crossings` runs the bias, divider, comparator and start-up benches and the amplifier's four
short benches (psrr, loop, line and load_step) once with nominal devices, at four corners that cross
the ranges of the specification (benches/crossings.toml). The iq bench is added for vout_noload and
the quiescent current. The start-up runs at 1 mA only.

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
| crossing_psrr (dB) | at least 40 | no operating point | 43.6 | 45.4 | 40.6 |
| crossing_phase_margin (deg) | at least 35 | no operating point | 37.3 | 37.3 | 45.2 |
| crossing_line (%) | at most 0.5 | 0.013 | 0.004 | 0.014 | 0.005 |
| crossing_undershoot (mV) | at most 200 | no operating point | 158.2 | 113.3 | 172.2 |
| crossing_overshoot (mV) | at most 200 | no operating point | 225.5 | 175.3 | 227.2 |
| cmp_trip_up, cmp_trip_down (mV) | within 1 | run stopped | +0.125, -0.125 | +0.125, -0.125 | +0.125, -0.125 |
| vout_corners (%) | at most 1 | 1.56 | 0.75 | 0.29 | 0.69 |
| final code | 16 at tt | 20 | 20 | 20 | 20 |
| pretrim_error (%) | reported | 1.99 | 2.40 | 2.51 | 1.97 |
| startup_peak (V) | at most 1.32 | 1.305 | 1.332 | 1.281 | 1.354 |
| vout_at_reset (V) | at least 1.0 | 1.164 | 1.188 | 1.183 | 1.154 |
| crossing_settle_time (us) | at most 50 | 38.2, not settled | 34.3 | 34.0 | 36.2 |
| vout_noload (%) | at most 1 | 1.45 | run stopped | 1.56 | 0.93 |
| crossing_iq (uA) | reported | 10.1 | run stopped | 12.2 | 16.7 |

Wall times on 2 cores were 2 s (divider), 7 s (bias), 85 s (load_step), 92 s (line), 158 s (psrr),
226 s (startup), 238 s (comparator), 416 s (iq) and 444 s (loop). The make target ends in an error,
because several benches missed a row or failed a run.

The rows code_nominal and trim_half_step ask for code 16 and 0.2% at tt alone. They are printed at
the crossings too, since a corner given to `signoff sim` replaces each row's own, and they miss
there. They are not counted as misses of the crossings. For the same reason noload_trim_error is
judged at 1 mA.

### What missed

- **No operating point at slow_cold_high.** The psrr, loop and load_step benches stop before any
  figure, because gmin stepping, source stepping and the transient operating point all fail, with
  NaN node voltages and warnings from the divider's resistors. We think this is the solver and not
  the circuit, because the start-up bench starts and trims from zero at the same corner, and line,
  which solves its operating point at 2.5 V and then ramps VIN to 3.6 V, regulates there. The first
  guesses in benches/nodeset.inc are typed out at tt, slow_cold and fast_hot only (see the amplifier
  notes, section Operating point of the whole core at full VIN), so at 3.6 V the benches take the
  guesses of fast_hot. A scratch copy of the psrr run with the guesses of slow_cold failed in the
  same way. Guesses typed out at this corner have not been tried.
- **Comparator run stopped at slow_cold_high.** The transient stopped at 233 us, on the falling half
  of the sweep, with "timestep too small" at node xbias.enb. The cause is not found.
- **iq run stopped at fast_hot_low.** The transient stopped at 142.8 us with "timestep too small" at
  the bench's clock-gating switch, which follows trim_done. It has not been traced.
- **Overshoot at the fast corners.** 225.5 mV at fast_hot_low and 227.2 mV at fast_hot_wcs, against
  200 mV. It is the overshoot already open at fast_hot, where the gate is pulled back up slowly. The
  amplifier with K = 6 does not bring it under the limit at either fast crossing.
- **Trimmed error at slow_cold_high.** The output is 1.56% low 5 us after done, while vout was
  1.2043 V at the last strobe. A scratch copy of that start-up run, with the record extended to 150
  us after done, shows vout at 1.1887 V 5 us after done, 1.2004 V after 20 us, 1.2112 V after 100 us
  and 1.2147 V after 150 us, still rising. The settle time of 38.2 us falls at the end of the 5 us
  record, so it is not a settling.
- **Output high with no load.** vout_noload reads 1.45% at slow_cold_high and 1.56% at
  slow_cold_bcs, with vout at 1.2175 V and 1.2187 V.
- **Start-up peak.** 1.332 V at fast_hot_low and 1.354 V at fast_hot_wcs, against 1.32 V. This is
  the start-up overshoot already open at fast_hot.

We think the slow tail after done, the code of 20 at every crossing and the high no-load output
share one cause. The amplifier's gate load (0.5 MOhm with 90 pF) has a time constant of 45 us, which
is ten times the 4.5 us that the search gives each bit. vout is still some 2% low at the first
strobe. The search adds four codes to make up for it, and the output then drifts high once the tail
has settled. The pretrim error of 2% at every crossing fits this, as does code 16 in the slow_trim
run.

The tail is there at tt too. A scratch copy of the start-up run at tt (1 mA, 100 pF, nominal
devices), with the record extended to 150 us after done, ends on code 20 with vout at 1.2035 V 5 us
after done, 1.2101 V after 50 us and 1.2170 V after 150 us, still rising. That is 1.41% high, while
5 us after done, where the start-up bench takes its figure, it is 0.29% high. The rows
that take the trimmed error from the start-up bench (vout_typical, vout_corners, trim_error) cannot
see this tail.
