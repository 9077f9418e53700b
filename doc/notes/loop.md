# Loop notes

The loop is broken at the wire from the amplifier's output to the pass gate (bench loop, Tian's
double injection), with 100 pF on chip and the board capacitor behind 0.2 Ohm, 1 nH and 20 mOhm.
The tables give the lowest margin in degrees of three mismatch samples and the crossover of the
lowest sample, for every point of the grid at every corner. They come from
`signoff sim signoff/ambro.toml loop --corner tt,slow_cold,fast_hot` with the specification's
three samples, on the schematic of the second-cut amplifier (Cc 4 pF, lead capacitor 10 pF).

The margin is lowest where the output pole of the board capacitor meets the pole of the gate
node, from 3 nF to 30 nF at 10 uA, 30 nF to 300 nF at 200 uA and 300 nF to 1 uF at 20 mA. The
worst point is 24.3 degrees at slow_cold with 30 nF and 10 uA, so phase_margin is missed at 73 of
the 216 points. The attempts are listed in the amplifier notes.

## tt, 3.3 V, 27 C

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

## slow_cold, 2.5 V, -40 C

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

## fast_hot, 3.6 V, 125 C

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
