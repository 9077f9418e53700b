# Loop notes

The loop is broken at the wire from the amplifier's output to the pass gate (bench loop, Tian's
double injection), with 100 pF on chip and the board capacitor behind 0.2 Ohm, 1 nH and 20 mOhm.

## Third cut: gate lag-lead (the design)

The third cut keeps the second cut's amplifier, drawn and extracted as before, and changes the
network at the pass gate in the pass block (schematic). It meets phase_margin over the 216 values
with the extracted amplifier.

| Part | Value | Reason |
|---|---|---|
| rz, cz | 400 kOhm (rhigh) in series with 70 pF (cap_cmim) from the gate to VIN | from 5.7 kHz to about 70 kHz the gate sees rz instead of its own capacitance |
| rc | 3 kOhm (rppd) in series with Cc (4 pF) | a zero near 13 MHz lifts the 20 mA points with small board capacitors |
| Tracking switch | transmission gate across rz, on until good, and for at least about 2.8 us after ready (2 MOhm and 2 pF, an inverter, a NAND and an inverter) | cz follows the gate while its DC level moves at start-up, so the search never reads the network's slow tail |
| Lag follower | NMOS (2 um by 0.5 um) from VIN, gate on the gate, source on cz | lifts cz behind a gate that rises by more than about 0.9 V, so rz does not hold the gate back |

With the network the gate impedance is Ro against CG and rz + 1/(s cz) in parallel. The gate's own
pole moves down to fg = 1/(2 pi Ro (CG + cz)), about 0.74 kHz, and the network adds a zero at
fzl = 1/(2 pi rz cz) = 5.7 kHz and a pole at fzh = 1/(2 pi rz CG), 70 to 76 kHz. Where the
board capacitor's pole is dominant the margin becomes

    PM = 90 - atan(fc / fg) + atan(fc / fzl) - atan(fc / fzh) + atan(fc / fz) + lead(fc)

| Point | Crossover (loop bench) | Margin, hand | Margin, loop bench (sizing run, extracted, sample 1) | Second cut |
|---|---|---|---|---|
| slow_cold, 30 nF, 10 uA | 53 kHz | 73.5 deg | 61.2 deg | 24.3 deg |
| slow_cold, 300 nF, 200 uA | 51 kHz | 71.5 deg | 61.4 deg | 25.4 deg |
| slow_cold, 600 nF, 200 uA | 28 kHz | 73.4 deg | 70.2 deg | 26.4 deg |
| tt, 1 uF, 10 uA | 2.6 kHz | 40.0 deg | 39.8 deg | 59.3 deg |

The hand formula is about 10 degrees high near 50 kHz, where rz at the wcs corner and the Cc path
are left out, and close at 2.6 kHz. The cost moves to the points whose crossover lies below fzl:
at 1 uF and 10 uA the loop crosses near 2.6 kHz, where the network still has the lower gate pole
and not yet its zero. A larger cz lowers fzl and lifts that point, and a smaller rz lifts the points
near 200 kHz (3 nF at 10 uA, 30 nF at 200 uA). The values above were chosen over the 72 nominal
points of the extracted grid (`signoff sim signoff/ambro.toml loop`, `--at` over the grid):

| rz, cz, rc | Worst nominal point, extracted |
|---|---|
| 400 kOhm, 50 pF, none (Cc 5.5 pF) | 37.6 deg (tt, 1 uF, 10 uA) |
| 500 kOhm, 50 pF, 3 kOhm (Cc 5 pF) | 37.2 deg (slow_cold, 3 nF, 10 uA) |
| 400 kOhm, 70 pF, 3 kOhm (Cc 5 pF) | 39.0 deg (tt, 1 uF, 10 uA) |
| 400 kOhm, 70 pF, 3 kOhm (Cc 4 pF, the design) | 39.5 deg (tt, 1 uF, 10 uA) |
| 400 kOhm, 70 pF, 5 kOhm (Cc 4 pF) | 35.4 deg (fast_hot, none, 20 mA) |

### Third cut over the grid

The tables give the lowest margin in degrees of three mismatch samples and the crossover of the
lowest sample, for every point of the grid at every corner, from CI run G (`.ci/run` on a clean
clone of commit 3cabad4, extracted amplifier). The worst of the 216 values is 38.74 degrees at tt
with 1 uF and 10 uA (sample 3), and the next grid point is 40.75 degrees at slow_cold with 30 nF
and 200 uA. CI run I (commit 15e8b5b, with the lag follower and the release at good) reads every
point within 0.1 degree of these, with the same worst of 38.74 degrees.

#### tt, 3.3 V, 27 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 52.6, 1.37 MHz | 58.8, 5.83 MHz | 74.9, 34.15 MHz |
| 300 pF | 47.8, 687 kHz | 43.6, 3.02 MHz | 72.8, 11.83 MHz |
| 1 nF | 45.1, 381 kHz | 42.9, 1.74 MHz | 52.8, 7.12 MHz |
| 3 nF | 46.4, 208 kHz | 46.6, 906 kHz | 42.3, 4.11 MHz |
| 30 nF | 73.3, 38 kHz | 45.7, 213 kHz | 47.2, 1.10 MHz |
| 300 nF | 48.6, 5 kHz | 72.1, 39 kHz | 48.9, 248 kHz |
| 600 nF | 41.5, 3 kHz | 71.4, 19 kHz | 53.5, 164 kHz |
| 1 uF | 38.7, 3 kHz | 65.6, 12 kHz | 59.8, 120 kHz |

#### slow_cold, 2.5 V, -40 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 52.2, 1.46 MHz | 63.6, 5.55 MHz | 89.4, 29.57 MHz |
| 300 pF | 46.3, 748 kHz | 44.5, 2.92 MHz | 80.6, 10.40 MHz |
| 1 nF | 43.1, 400 kHz | 41.0, 1.72 MHz | 58.0, 6.53 MHz |
| 3 nF | 40.8, 226 kHz | 43.8, 925 kHz | 44.7, 3.80 MHz |
| 30 nF | 61.1, 54 kHz | 40.8, 219 kHz | 44.5, 1.06 MHz |
| 300 nF | 61.8, 6 kHz | 61.3, 51 kHz | 45.2, 236 kHz |
| 600 nF | 51.6, 4 kHz | 70.2, 28 kHz | 47.6, 162 kHz |
| 1 uF | 45.2, 3 kHz | 72.0, 16 kHz | 52.0, 121 kHz |

#### fast_hot, 3.6 V, 125 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 56.0, 1.17 MHz | 55.8, 5.76 MHz | 73.4, 33.07 MHz |
| 300 pF | 53.3, 572 kHz | 45.8, 2.91 MHz | 65.1, 12.27 MHz |
| 1 nF | 55.2, 314 kHz | 48.2, 1.62 MHz | 48.8, 7.32 MHz |
| 3 nF | 65.5, 156 kHz | 51.8, 808 kHz | 42.4, 4.18 MHz |
| 30 nF | 65.9, 18 kHz | 59.5, 180 kHz | 51.9, 1.03 MHz |
| 300 nF | 46.9, 4 kHz | 66.6, 22 kHz | 57.7, 228 kHz |
| 600 nF | 50.9, 3 kHz | 55.2, 13 kHz | 66.2, 143 kHz |
| 1 uF | 56.6, 2 kHz | 47.8, 9 kHz | 74.2, 95 kHz |

### The slow tail

The network is a pole-zero doublet. Whenever the gate's DC level moves, the amplifier supplies
dVg / rz until cz has followed, which needs dVg / (beta Gm rz) at vout, about 26 mV for every volt
of gate move, decaying with rz cz = 28 us. The gate moves by about 1.0 V between 10 uA and 20 mA
at tt. In the load-step plot run (tt, extracted amplifier) vout stands 35 mV (3%) low 1 us after
the edge, more than the linear figure because the main path is near its limit there, and 18 mV
(1.5%) low 19 us after it. Load
regulation at DC is unchanged, since cz carries no DC current, and the undershoot and overshoot
rows hold (the overshoot is read against the level 19 us after the first step, inside the tail).

At start-up the gate falls from VIN by 0.6 to 1.7 V. Without the tracking switch the search read a
drifting vout: pretrim error 2.05% instead of 1.04% at tt and 1 mA, and code 18 with 0.39% to 0.50%
at the three corners, where the second cut lands on 16. The switch keeps cz on the gate until vout
is good, while the amplifier still slews at its large-error current, and for at least 2.8 us after
ready, so that a restart with vout still above 1.0 V (en low for 1 us at no load) also lets cz
follow. That restart ended on code 16 at tt. After a start-up into a large board capacitor the gate
is still near ground at good, and the switch lets it go at once, while the follower keeps cz within
a threshold below it as it rises (trim notes, Start-up into a board capacitor at light load). At
done, with no load, the search sink's 100 uA stops and the gate rises by about 0.2 V, so vout
stands about 0.5% high 5 us later at fast_hot and returns within the time constant.

A first version kept the switch on for the whole search. It passed the transistor start-ups at
100 pF, but in the controller's bench around the model the 1 uF case (slow_trim) overshot to
1.97 V at start-up, because 70 pF on the gate slowed its return toward VIN, and ended on code 15.
A timer of 2.8 us after good replaced it, which still held cz on the gate through a start-up into a
board capacitor. The release at good with the follower replaced that timer.

## Second cut

The second cut had no gate network. The tables below are from `signoff sim signoff/ambro.toml loop --corner tt,slow_cold,fast_hot`
with the specification's three samples on the schematic of the second-cut amplifier (Cc 4 pF,
lead capacitor 10 pF): the lowest margin of three samples and the crossover of the lowest sample.
The worst point was 24.3 degrees at slow_cold with 30 nF and 10 uA.

### tt, 3.3 V, 27 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 46.5, 1.42 MHz | 45.4, 5.66 MHz | 73.4, 12.91 MHz |
| 300 pF | 40.7, 705 kHz | 36.2, 3.06 MHz | 52.0, 9.91 MHz |
| 1 nF | 34.1, 393 kHz | 37.8, 1.77 MHz | 39.6, 6.69 MHz |
| 3 nF | 27.8, 221 kHz | 41.2, 921 kHz | 33.9, 4.10 MHz |
| 30 nF | 27.1, 63 kHz | 28.7, 224 kHz | 42.6, 1.11 MHz |
| 300 nF | 40.6, 17 kHz | 27.2, 62 kHz | 35.3, 257 kHz |
| 600 nF | 50.5, 11 kHz | 29.0, 42 kHz | 34.0, 175 kHz |
| 1 uF | 59.3, 7 kHz | 31.0, 32 kHz | 34.8, 132 kHz |

### slow_cold, 2.5 V, -40 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 46.2, 1.47 MHz | 49.7, 5.11 MHz | 79.6, 9.78 MHz |
| 300 pF | 40.8, 750 kHz | 36.6, 2.87 MHz | 59.6, 8.20 MHz |
| 1 nF | 35.7, 414 kHz | 35.8, 1.71 MHz | 44.5, 5.84 MHz |
| 3 nF | 28.6, 229 kHz | 39.2, 920 kHz | 35.6, 3.68 MHz |
| 30 nF | 24.3, 66 kHz | 29.2, 221 kHz | 40.4, 1.06 MHz |
| 300 nF | 30.5, 18 kHz | 25.4, 62 kHz | 35.5, 244 kHz |
| 600 nF | 36.5, 12 kHz | 26.4, 42 kHz | 33.6, 166 kHz |
| 1 uF | 43.0, 9 kHz | 27.6, 31 kHz | 34.0, 126 kHz |

### fast_hot, 3.6 V, 125 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 47.9, 1.24 MHz | 43.7, 5.86 MHz | 65.6, 16.09 MHz |
| 300 pF | 40.8, 612 kHz | 38.6, 3.03 MHz | 45.5, 11.18 MHz |
| 1 nF | 34.7, 348 kHz | 42.0, 1.69 MHz | 36.9, 7.21 MHz |
| 3 nF | 32.1, 198 kHz | 43.1, 846 kHz | 34.6, 4.29 MHz |
| 30 nF | 46.5, 52 kHz | 29.5, 212 kHz | 45.4, 1.08 MHz |
| 300 nF | 78.5, 8 kHz | 33.5, 58 kHz | 34.5, 252 kHz |
| 600 nF | 84.1, 4 kHz | 38.0, 39 kHz | 33.8, 172 kHz |
| 1 uF | 86.5, 3 kHz | 42.8, 29 kHz | 35.0, 130 kHz |
## Where the second cut lost its margin

In the second cut the margin was lowest where the board capacitor's output pole is dominant. We
read the three worst points of its table (below, schematic) against the amplifier's own
small-signal figures, taken at slow_cold with the amplifier alone (out held at the gate's level,
AC drive on fb, on vout and on out in turn):

- main-path transconductance Gm = 192 uS from fb to out, and output resistance Ro = 2.86 MOhm;
- the Ft&Fc path puts 35.5 pF times dv(vout)/dt into out (C1 and C2 are 80 pF, and Rn and Rp
  pass about 45% of their current to the cascodes);
- the gate carries the pass device's own 0.84 pF (10 uA) to 1.30 pF (200 uA), Cc of 4 pF and
  about 0.4 pF of drains and wiring, 5.2 to 5.7 pF in all;
- beta is 0.5 at DC and the lead lifts it to 0.7 near 300 kHz, about 9 degrees of lead at 50 kHz.

| Point (slow_cold) | Gate pole 1/(2 pi Ro CG) | Output pole | Crossover | PI zero Gm beta/(2 pi alpha C) | Margin, hand | Margin, loop bench |
|---|---|---|---|---|---|---|
| 30 nF, 10 uA | 10.7 kHz | 14 Hz | 66 kHz | 430 kHz | 27 deg | 25.1 deg |
| 300 nF, 200 uA | 9.8 kHz | 5.5 Hz | 62 kHz | 430 kHz | 26 deg | 26.2 deg |
| 600 nF, 200 uA | 9.8 kHz | 2.7 Hz | 42 kHz | 430 kHz | 27 deg | 27.6 deg |

The output pole sits at a few hertz, because the load is a current source and only the divider
and the pass device's gds load vout. Between the gate pole and the PI zero that C1 and C2 make
against the main path, both the gate and vout integrate, so the margin at the crossover is

    PM = 90 - atan(fc / fg) + atan(fc / fz) + lead(fc)

which gives the hand column. The gap between fg and fz is Gm beta Ro CG / (alpha C), a factor of
about 60, and every point of the grid whose crossover falls inside it loses most of its margin.

## Levers weighed

Each lever was first estimated with the formula above at 30 nF and 10 uA, then tried on the
schematic over the 24 points of the grid at slow_cold (nominal devices).

| Lever | Hand estimate at 30 nF, 10 uA | Loop bench, worst of 24 points at slow_cold |
|---|---|---|
| Less gate capacitance: pass device 440 um, Cc 2 pF | fg 20 kHz, fc 90 kHz, 31 deg | 24.6 deg at 3 nF and 20 mA, where Cc is needed |
| Cc 2 pF alone | fg 17 kHz, fc 84 kHz, 31 deg | 24.6 deg at 3 nF and 20 mA |
| Larger alpha (Rn 15 kOhm, Rp 8 kOhm) | fz 255 kHz, 33 deg | 21.6 deg at 1 nF and 200 uA |
| Gate stage: NMOS common source with a 1:88 sense copy of the pass as its load | no integrator at the gate | -134 deg at 20 mA with no board capacitor (Cc 4 pF kept) |
| Main path's Gm cut to 0.37 of its value against C1 and C2 | fz 159 kHz, fc 40 kHz, 37 deg | 37.7 deg at 1 uF and 200 uA (attempted third cut) |
| Gate lag-lead, 500 kOhm and 50 pF from the gate to VIN (ideal elements, Cc 4 pF) | fzl 6.4 kHz, fzh 58 kHz, 63 deg | 35.2 deg at 3 nF and 20 mA (33.9 deg at tt), where it adds nothing; the third cut with rc on Cc |
| Added main-path current of 400 uS above 150 kHz (ideal high-pass transconductor into out) | fz moves up above 150 kHz | 12.1 deg at 3 nF and 200 uA |

The gate stage removes the gate integrator, and the large-capacitor end reaches 70 to 100
degrees, but C1 and C2 then close a loop through out, the stage and the pass device whose
crossover alpha C gm_pass / (Co CL) lies far above the sense diode's pole gm_pass / (N CG) whenever
CL is below about alpha C N CG / Co, some 45 nF here. It would add a stage and was not kept, so no
review was needed for it.

Cutting the main path's Gm moves fz down in proportion and the crossover down by its square
root, so the ratio fc/fz improves by 1/sqrt(0.37). The costs are loop gain at 10 kHz, which
PSRR rests on, DC gain, and the current that answers a large error. The attempt made the cut
with a resistive attenuator at the amplifier's input, so that the Ft&Fc path kept its full
strength. It met the margin on the schematic but broke the trim at no load and left the
overshoot without margin, so the second cut stays (amplifier notes, Attempt at a third cut).

## Attempted third cut (schematic, not kept)

The table gives the lowest margin in degrees of three mismatch samples and the lowest crossover
of the three, for every point of the grid at every corner. It comes from
`signoff sim signoff/ambro.toml loop --corner slow_cold,tt,fast_hot --schematic` with the
specification's three samples, on the commit "Third-cut amplifier". The worst point is 36.6
degrees at slow_cold with 1 uF and 200 uA, so every one of the 216 values met 35 on the
schematic. The extracted layout of that cut was drawn but its grid was not run.


### tt, 3.3 V, 27 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 56.6, 1.17 MHz | 50.2, 4.79 MHz | 79.3, 9.42 MHz |
| 300 pF | 54.9, 549 kHz | 42.2, 2.65 MHz | 59.1, 7.93 MHz |
| 1 nF | 50.9, 291 kHz | 47.0, 1.51 MHz | 45.2, 5.68 MHz |
| 3 nF | 48.2, 152 kHz | 54.5, 744 kHz | 39.2, 3.57 MHz |
| 30 nF | 44.3, 34 kHz | 48.8, 156 kHz | 54.6, 924 kHz |
| 300 nF | 54.9, 8 kHz | 43.1, 34 kHz | 53.0, 183 kHz |
| 600 nF | 65.3, 5 kHz | 41.3, 22 kHz | 53.1, 116 kHz |
| 1 uF | 73.0, 3 kHz | 42.1, 16 kHz | 53.4, 82 kHz |

### slow_cold, 2.5 V, -40 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 54.8, 1.23 MHz | 54.0, 4.27 MHz | 83.4, 7.11 MHz |
| 300 pF | 53.5, 595 kHz | 41.9, 2.49 MHz | 65.7, 6.40 MHz |
| 1 nF | 50.4, 313 kHz | 43.8, 1.47 MHz | 49.9, 4.89 MHz |
| 3 nF | 45.1, 164 kHz | 51.3, 755 kHz | 40.6, 3.19 MHz |
| 30 nF | 40.6, 38 kHz | 45.8, 160 kHz | 51.4, 883 kHz |
| 300 nF | 40.4, 10 kHz | 40.4, 36 kHz | 50.5, 178 kHz |
| 600 nF | 47.6, 7 kHz | 37.5, 24 kHz | 49.5, 115 kHz |
| 1 uF | 55.1, 5 kHz | 36.6, 18 kHz | 49.9, 83 kHz |

### fast_hot, 3.6 V, 125 C

| cext | 10 uA | 200 uA | 20 mA |
|---|---|---|---|
| none | 60.8, 1.01 MHz | 48.7, 5.03 MHz | 74.2, 12.01 MHz |
| 300 pF | 59.2, 463 kHz | 45.9, 2.63 MHz | 53.2, 9.21 MHz |
| 1 nF | 58.7, 244 kHz | 53.4, 1.42 MHz | 42.6, 6.21 MHz |
| 3 nF | 62.8, 120 kHz | 59.5, 669 kHz | 40.5, 3.77 MHz |
| 30 nF | 72.1, 21 kHz | 57.4, 134 kHz | 59.9, 880 kHz |
| 300 nF | 87.1, 2 kHz | 53.5, 27 kHz | 58.8, 168 kHz |
| 600 nF | 88.6, 1 kHz | 56.6, 17 kHz | 59.0, 102 kHz |
| 1 uF | 89.2, 1 kHz | 61.5, 12 kHz | 57.6, 70 kHz |

### Ringing at the worst points

A loop whose gain is K / (s (1 + s/p)) has 35 degrees of margin where its crossover lies at
tan(55 deg) = 1.43 times p. Its closed-loop poles then have a damping factor of 0.317, and a step
of load current into the output capacitor gives a dip followed by a rebound past the final
value. Integrating that response, the rebound is 0.350 times the dip at 35 degrees (0.289 at 40,
0.233 at 45). A bench that applied a 10% load step with a 10 ns edge at one point of the grid and printed
the rebound over the dip, both against the level at the end of its window, was run with the
attempt at the three worst points of the table above (slow_cold 1 uF and 600 nF at 200 uA, tt
3 nF at 20 mA, schematic). It read 0.305, 0.282 and 0.002 against the 0.35 of a 35-degree
loop. The last point shows almost no rebound: at 20 mA and 3 nF the
on-chip capacitor takes the fast part of the step and the board branch rings against 1 nH, so
the load response there does not follow the two-pole picture. A tenth of the load keeps the loop
linear; a half step gave 0.292 and 0.254 at the first two points, and a run with reltol 1e-6
gave the same figures as the configuration's 1e-4.

With the third cut the bench and its rows are in the configuration, at the three lowest points of
the third cut's table: ring_1u_10u (tt, 1 uF, 10 uA, a window of 1.5 ms), ring_1n_200u and
ring_30n_200u (slow_cold, 1 nF and 30 nF, 200 uA, a 5 ns step limit). They read 0.294, 0.010 and
0.140 against 0.350 (CI run G, extracted amplifier, nominal devices). At 1 uF and 10 uA the loop
behaves as a two-pole loop of about 39 degrees (0.289 at 40). The two points at 200 uA ring far less
than their margins of about 40 degrees suggest, as the 20 mA point did above, because the on-chip
100 pF takes the fast part of the step.

The three points were taken from the sizing run's table, where slow_cold with 1 nF and 200 uA read
40.3 degrees and slow_cold with 3 nF and 10 uA 40.7. In run G the order of those two is reversed
(40.97 and 40.76 degrees), so the third lowest point of run G's table, 3 nF and 10 uA, has no row.
The bench at that point, run once outside CI on commit 3cabad4 (slow_cold, extracted amplifier, nominal
devices, the same settle, window and step limit), read 0.136.
