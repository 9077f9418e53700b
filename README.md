# AMBRO

AMBRO is the 1.2 V core regulator of an IHP SG13G2 microcontroller. A PMOS low-dropout regulator
(sg13_hv_pmos pass device) is driven by a slew-enhanced class-AB error amplifier whose fast-transient
and compensation loop is AC-coupled from the output and folded into the amplifier. At power-up a
SystemVerilog successive-approximation controller moves the regulating tap of an rppd divider until a
StrongARM comparator, which sees a fixed tap against the 0.6 V reference, flips. AMBRO runs from
2.5 to 3.6 V over -40 to 125 C and serves 0 to 20 mA.

```
 VIN ─┬───────────────┬──────────────────┬──────────────┐
      │               │                  │              │
 en ─► bias ─ ip_* ──► ota (class AB) ── gate ──► pass (sg13_hv_pmos) ── vout ─► load,
      │ ready (UVLO)    ▲ fb      ▲ C1,C2,Cc from vout  │                       100 pF,
      │                 │         └─────────────────────┤                       1 uF off chip
      │           trim_mux ◄─ sel[4:0] (VIN domain)     │
      │                 ▲ 32 taps                       │
      │           divider (rppd) + search sink ─ fix ─► comparator ◄─ vref (0.6 V, 10 k)
      │                                                    (preamp + StrongARM, VIN)
      ▼                                                        │
 reset_gen (ready, latched vout good) ─ rst_n ─► trim_ctrl (SystemVerilog, vout domain) ◄─ clk
 shift_latch x5 ◄─ code[4:0], load ◄──────────────────┘  cmp_clk ─► shift_up ─► comparator
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.5 to 3.6 V | input supply |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, 0 to 20 mA |
| vref | input | 0.6 V | reference, driven through 10 kOhm |
| en | input | 0 / VIN | enable; low holds everything off |
| clk | input | 0 / 1.2 V | trim clock, 2 MHz, may stop after trim |
| slow_trim | input | 0 / vout | high selects 1024 cycles a bit, needed above 10 nF on the board |
| trim_done | output | 0 / vout | high once the search has finished |
| trim_code[4:0] | output | 0 / vout | final code, for test |

## Status

This is the third cut, and every part of the specification is built. Every block of the plan is a
hand-sized transistor netlist on the kit's sg13g2 devices, and the trim controller runs inside
ngspice through d_cosim. The top level (spice/ambro.spice) loads the compiled controller as
$ROOT/build/trim_ctrl, which only the sign-off runner expands: a plain ngspice run of it needs
`make all` first and $ROOT replaced by the project's root. The error amplifier is drawn
(layout/ota.tcl, built by `make layout`). It passes the kit's DRC deck and LVS, our own rule
script for LU.b and wide metal finds no violation, and the benches simulate its extracted layout
(amplifier layout notes). The real-number model (model/ambro_model.sv) takes its parameters from
block runs at each corner and is compared with the transistors on the load step (model notes). The
controller has a self-checking bench around the model and a reset test in Icarus (logic notes),
and goes through the kit's stock OpenROAD flow (flow/trim_ctrl.tcl, flow notes). The datasheet is
doc/datasheet.md.

The third cut keeps the second cut's amplifier and changes the pass gate's network: 400 kOhm and
70 pF from the gate to VIN, the capacitor switched onto the gate until vout is good (and for at
least 2.8 us after ready) and lifted by a follower behind a rising gate, and 3 kOhm in series with
Cc (loop notes, Third cut). The controller waits 20 clock cycles after rst_n (the plan gives 8),
so that the first decision reads the fixed tap within 0.1% of its settled level (row
first_decision); the comparator's preamp is biased whenever the bias runs (the plan turns it off
with load), and a 250 fF capacitor from VIN to the fixed tap carries part of the PSRR at slow_cold
(trim notes, First trim decision before the output settled). It meets phase_margin over the 216 values with the
extracted amplifier. Its cost is a slow tail after a large load step: after 10 uA to 20 mA at tt
vout stands about 3% low 1 us after the edge and 1.5% low 19 us after it, recovering with a time
constant of about 28 us (datasheet, Recovery after a load step). Every locked row is met. The plan's gate-drive rows, the amplifier's own
8 uA budget and the comparator's offset spread over 30 seeds are missed, and so is a drawn
amplifier of half today's area. Each stands in signoff/pending, which CI prints, with its best
figure and its recorded attempts.

The slew-enhancement boost of the plan's third cut is not built. Three attempts with a cut main
path and a boost were made and recorded (amplifier notes, design review, Proposed third cut with
slew enhancement): the boost's own loop through C1 and C2 rang, the attenuator cut broke the trim at
no load, and a cut between the level-shifter outputs left PSRR at 39.8 dB at fast_hot. The boost's
rows (drive turn-off, the trim-step ring, releases, rest current) are listed in signoff/pending as
not built. A packed floorplan of the amplifier (59,983 um2 against 154,330 um2) made the extracted
benches slower and stopped the code sweep, so the spread one is kept (layout notes).

## Results

Run M is `.ci/run` on a clean clone of commit e2d1694, with an empty HOME, on the machine's 8
cores. Every figure below is from run M. Every bench that holds the error amplifier simulates its extracted
layout; the other blocks are schematics with the kit's junction areas and estimated wire loads.
Figures are the worst case over the row's corners and mismatch samples.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| vout_typical | at most 1% | 0.106% | tt | met |
| vout_corners | at most 1% | 0.143% | slow_cold | met |
| trim_error | at most 1% | 0.584% | fast_hot, sample 9 (30 runs) | met |
| vout_noload | at most 1% | 0.279% | fast_hot | met |
| settle_time | at most 50 us | 43.6 us | slow_cold, sample 1 | met |
| undershoot | at most 200 mV | 126.0 mV | fast_hot, sample 3 | met |
| overshoot | at most 200 mV | 163.4 mV | fast_hot, sample 3 | met |
| phase_margin | at least 35 deg | 38.7 deg | tt, 1 uF, 10 uA, sample 3 | met (216 of 216 values) |
| bias_startup | at most 10 us | 0.86 us | slow_cold | met |
| line_regulation | at most 0.5% | 0.018% | tt, sample 5 | met |
| psrr | at least 40 dB | 44.8 dB | slow_cold, sample 2 | met |
| iq | at most 40 uA | 30.7 uA | tt, sample 4 | met |
| iq_stretch (stretch) | at most 20 uA | 30.7 uA | tt, sample 4 | missed, gates nothing |
| undershoot_stretch (stretch) | at most 120 mV | 126.0 mV | fast_hot, sample 3 | missed, gates nothing |
| model_agreement | at most 20% | 1.46% | fast_hot (model against extracted ota) | met |
| logic_bench | 0 failed cases | 0 | controller bench around the model | met |
| logic_reset | 0 unknown outputs | 0 | reset test in Icarus | met |
| flow_violations | 0 | 0 | routed controller, stock flow | met |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 149.11 ns, 149.64 ns | slow, fast Liberty, 5% derate | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.374 ns, 0.165 ns | slow, fast Liberty, 5% derate | met |
| ring_1u_10u, ring_1n_200u, ring_30n_200u (own) | at most 0.35 | 0.294, 0.010, 0.141 | tt 1 uF 10 uA; slow_cold 1 nF and 30 nF, 200 uA | met |
| code_nominal (own) | 16 | 16 | tt | met |
| trim_half_step (own) | at most 0.2% | 0.106% | tt | met |
| noload_trim_error (own) | at most 1% | 0.035% | tt, no load | met |
| board_peak (own) | at most 1.32 V | 1.233 V | slow_cold, 100 nF, 10 uA | met |
| board_trim_error (own) | at most 1% | 0.312% | tt, 100 nF, 10 uA | met |
| first_decision (own) | at most 0.1% | 0.084% | slow_cold | met |
| startup_peak (own) | at most 1.32 V | 1.243 V | fast_hot | met |
| vout_at_reset (own) | at least 1 V | 1.074 V | slow_cold | met |
| trim_kept (own) | 1 | 1 | all 3 corners | met |
| ramp_peak (own) | at most 1.32 V | 1.235 V | tt, 1 us ramp | met |
| ramp_trim_error (own) | at most 1% | 0.208% | tt, 100 us ramp | met |
| cmp_trip_up (own) | within 1 mV | +0.125 mV | tt | met |
| cmp_trip_down (own) | within 1 mV | -0.125 mV | tt | met |
| code_static (own) | 16 | 16 | tt | met |
| code_monotonic (own) | no step down | 0 | tt | met |
| fix_ratio (own) | within 0.05% | -0.0044% | tt | met |
| model_undershoot (own) | at most 200 mV | 125.6 mV | fast_hot, model | met |
| model_overshoot (own) | at most 200 mV | 170.8 mV | fast_hot, model | met |
| drive_sink (own) | at least 200 uA | 8.91 uA | slow_cold | pending |
| drive_source (own) | at least 200 uA | 7.33 uA | slow_cold | pending |
| ota_iq (own, amplifier alone, signoff/ota.toml) | at most 8 uA | 25.2 uA | tt | pending |

The amplifier's layout passes the kit's DRC deck and LVS in the same run (signoff/ota.toml), and
the four planted faults are caught: the cut bias start-up by bias_startup, the pass device's width
short of a digit by the model's own undershoot row, the trim latches' load sense inverted by
logic_bench, and the narrowed Metal3 track pitch by our rule script. Over the 30 start-up samples the trimmed error has a sigma of 0.11% to 0.18% by corner, and mean plus three
sigma is at most 0.81%. The comparator's offset sigma over 30 seeds is 1.62 mV at tt and 1.97 mV at fast_hot
(`make comparator_seeds`, schematic, on the comparator before its preamp was kept biased; not run
again on today's, whose preamp is biased during the strobes as before), over the 1 mV it was sized
for. The margin and crossover at every point of the grid are in the loop notes.

## CI time

Run M (commit e2d1694, 8 cores, signoff's default of 8 jobs) exited 0 in 31 min 5 s of wall time
with 198 CPU-minutes (11,786 s user, 98 s system, from the shell's `time`), with nothing else on
the machine. Both configurations ended SIGNOFF OPEN, with every failure in signoff/pending. Its
figures are those of run L (commit 3eee483, which read first_strobe's settled level at 300 us)
except first_decision, 0.084% at slow_cold against 0.083%. Run L exited 0 in 35 min 51 s with 212
CPU-minutes while `make plots` ran beside it. The two-core run was not repeated for these commits:
the last one, a clean clone of 15e8b5b restricted to two cores (`taskset -c 0,1`), exited 0 in
1 h 36 min 58 s with 191 CPU-minutes while other runs used the other cores, against run M's 198.
The run of 12505bd took 1 h 43 min there.

Every transient deck ends with `rusage all`, so each run prints its transient time points, which do
not move with the machine's speed. The table gives, for each bench of signoff/ambro.toml, the runs,
the sum of their wall times in run M (from each run deck to its log, 8 jobs at a time) and the sum
of their time points, with run I's points for comparison. The loop and psrr benches are AC runs and
the divider bench an operating point, so they have none.

| Bench | Runs | Seconds, run M | Transient time points, run M | Time points, run I |
|---|---|---|---|---|
| startup | 37 | 4331 | 498,012 | 504,854 |
| iq | 8 | 1793 | 247,936 | 233,457 |
| vin_ramp | 4 | 1109 | 138,323 | 130,633 |
| line | 15 | 855 | 152,145 | 152,334 |
| load_step | 15 | 812 | 152,294 | 152,490 |
| loop | 216 | 531 | none | none |
| trim_hold | 3 | 493 | 61,693 | 55,877 |
| first_strobe | 3 | 366 | 52,923 | not built |
| model (command) | 3 | 255 | 30,458 (its transistor load step) | 30,507 |
| code_sweep | 1 | 247 | 36,019 | 30,069 |
| comparator | 2 | 116 | 109,037 | 207,417 |
| drive | 3 | 109 | 13,751 | 13,740 |
| pm_ring | 3 | 108 | 19,973 | 19,973 |
| logic (command) | 1 | 79 | none | none |
| flow (command) | 1 | 77 | none | none |
| psrr | 16 | 33 | none | none |
| bias | 3 | 8 | 15,817 | 15,817 |
| divider | 3 | 1 | none | none |

The spec group's transient runs took 1,528,381 time points against run I's 1,547,168. The
comparator bench sweeps 5 mV either side of vref for its nominal rows (10 mV before), which took
out 98,380 points (bench notes, Comparator sweep span); the new first_strobe bench, the 12 cycles
more of wait in the iq, trim_hold and vin_ramp decks and the code sweep's shorter steps added
80,016. The startup bench is still the largest share of the wall time (38% of the spec group's
runs).

## Use

The start-up and trim at the typical corner, printing the trimmed error (trim_error_pct) and the
final code (final_code):

    make startup

The tests, as CI runs them (the unit tests of our own measurement code, then `signoff run` on each
configuration in signoff/):

    make test

Our own measure of LU.b and the wide-metal space rules on the drawn amplifier (build/layout/ota.gds,
which `make layout` draws; `make test` runs it):

    make rules

The model bench at tt, the controller's bench and reset test around the model, and the
controller's flow into build/flow, each as the sign-off runs it:

    make model
    make logic
    make flow

Runs recorded outside CI, each writing its log to build/runs/ (crossings notes):

    make crossings JOBS=4        # each block's shortest bench at the crossed corners
    make comparator_seeds        # comparator offset over 30 seeds at tt and fast_hot, about an hour
    make slow_trim               # start-up with slow_trim high and 1 uF on the board, 1 mA and 10 uA, about 30 minutes on two cores
    make plots                   # the datasheet's plots in doc/plots/, runs and logs in build/plots/, about 10 minutes

They need the machine's tools: ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog 13, Tcl 8.6, Magic 8.3,
OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`,
a Python 3 with the klayout module (`$PYTHON_EXE`, else python3), the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. `make plots` installs matplotlib from PyPI into a
virtual environment under build/. Only a run that
ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that are all
listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the analog level (ambro_analog.spice) and the top level with the controller (ambro.spice); divider.spice and trim_mux.spice are typed out by tools/gen_divider.tcl |
| rtl/ | trim_ctrl.sv, the trim controller |
| model/ | ambro_model.sv, the real-number model of the regulator with its controller |
| layout/ | ota.tcl, the Magic script that draws the error amplifier |
| flow/ | the controller's flow script for the stock OpenROAD flow, its constraints and its report reader |
| benches/ | ngspice decks, one for each figure; model/, the model bench's block decks and its runner; logic/, the controller's Icarus benches and their runner |
| signoff/ | the sign-off configuration, the specification's locked rows and the pending list |
| tools/ | the netlist generators, the phase-margin measurement, the layout rule script, the layout's GDS and picture steps, the datasheet's table and its plots |
| tests/ | unit tests of the measurements, planted faults and their cases |
| doc/ | the datasheet with its plots, the design review table, design notes and the layout picture |
