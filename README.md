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
| slow_trim | input | 0 / vout | high selects 1024 cycles a bit for large board capacitance |
| trim_done | output | 0 / vout | high once the search has finished |
| trim_code[4:0] | output | 0 / vout | final code, for test |

## Status

This is the first cut: every block of the plan is a hand-sized transistor netlist on the kit's
sg13g2 devices, and the trim controller runs inside ngspice through d_cosim. The error amplifier is
also drawn (layout/ota.tcl, built by `make layout`); it passes the kit's DRC deck and LVS, and the
benches that hold it now simulate its extracted layout (amplifier layout notes). The figures below were
taken before it was drawn and come from the schematic (with the kit's junction areas and estimated
wire loads). The real-number model, the controller's own bench, reset test and flow, our rule script
for LU.b and wide metal, and the datasheet are not built yet; they, and every row not met, are
listed in signoff/pending.

## Results

All figures are from the schematic (the amplifier was not drawn yet), worst case over the row's corners
and mismatch samples. Run A is `signoff run signoff/ambro.toml` on this design, 44 min 28 s on
8 cores; run B is `signoff sim signoff/ambro.toml code_sweep --corner tt` after the code-sweep deck
was mended (run A's code sweep stopped early, see the bench notes). CI repeats both in its
own `signoff run`.

| Row | Limit | Figure (worst) | Where | Run | Status |
|---|---|---|---|---|---|
| vout_typical | at most 1% | 0.177% | tt | A | met |
| vout_corners | at most 1% | 0.177% | tt (3 corners) | A | met |
| trim_error | at most 1% | 0.709% | tt, sample 1 (30 runs) | A | met |
| vout_noload | at most 1% | 0.057% | fast_hot | A | met |
| settle_time | at most 50 us | 38.2 us | slow_cold, sample 8 | A | met |
| undershoot | at most 200 mV | 213.6 mV | fast_hot, sample 2 | A | pending |
| overshoot | at most 200 mV | 249.2 mV | fast_hot, sample 3 | A | pending |
| phase_margin | at least 35 deg | -1.3 deg | slow_cold, 30 nF, 10 uA | A | pending (87 of 216 points met) |
| bias_startup | at most 10 us | 0.86 us | slow_cold | A | met |
| line_regulation | at most 0.5% | 0.015% | fast_hot, sample 1 | A | met |
| psrr | at least 40 dB | 48.2 dB | slow_cold, sample 3 | A | met |
| iq | at most 40 uA | 11.1 uA | tt, sample 5 | A | met |
| iq_stretch (stretch) | at most 20 uA | 11.1 uA | tt, sample 5 | A | met |
| undershoot_stretch (stretch) | at most 120 mV | 213.6 mV | fast_hot, sample 2 | A | missed, gates nothing |
| pretrim_error (reported) | none | 0.038% | 3 corners | A | reported |
| model_agreement, logic_bench, logic_reset, flow_* | | not built | | | pending |
| code_nominal (own) | 16 | 16 | tt | A | met |
| trim_half_step (own) | at most 0.2% | 0.177% | tt | A | met |
| noload_trim_error (own) | at most 1% | 8.46% | tt, no load | A | pending |
| startup_peak (own) | at most 1.32 V | 1.574 V | fast_hot | A | pending |
| vout_at_reset (own) | at least 1 V | 1.149 V | slow_cold | A | met |
| trim_kept (own) | 1 | 1 | all 3 corners | A | met |
| ramp_peak (own) | at most 1.32 V | 1.517 V | slow_cold, 1 us ramp | A | pending |
| ramp_trim_error (own) | at most 1% | 0.246% | slow_cold, 100 us ramp | A | met |
| cmp_trip_up (own) | within 1 mV | +0.125 mV | tt | A | met |
| cmp_trip_down (own) | within 1 mV | -0.125 mV | tt and fast_hot | A | met |
| psrr_open (own, reported) | none | -0.94 dB | tt | A | reported |
| code_static (own) | 16 | 17 | tt | B | pending |
| code_monotonic (own) | no step down | 0 | tt | B | met |

Wall times (design review finding 10): one slow_cold startup run took 238 s with eight runs in
parallel on 8 cores (run A); run A as a whole took 44 min 28 s, against the 30 minutes that CI aims
at. CI itself (`.ci/run` on a clean clone with an empty HOME, after run B's deck change) took
43 min 24 s, ended in SIGNOFF OPEN with every failure on the pending list, and printed the same
figures as runs A and B.

## Use

The start-up and trim at the typical corner, printing the trimmed error (trim_error_pct) and the
final code (final_code):

    make startup

The tests, as CI runs them (the unit tests of our own measurement code, then `signoff run` on each
configuration in signoff/):

    make test

Our own measure of LU.b and the wide-metal space rules on the drawn amplifier (build/layout/ota.gds,
not drawn yet, so the target fails for now):

    make rules

They need the machine's tools: ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog 13, Tcl 8.6,
a Python 3 with the klayout module (`$PYTHON_EXE`, else python3), the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a run that
ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that are all
listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the analog level (ambro_analog.spice) and the top level with the controller (ambro.spice); divider.spice and trim_mux.spice are typed out by tools/gen_divider.tcl |
| rtl/ | trim_ctrl.sv, the trim controller |
| benches/ | ngspice decks, one for each figure |
| signoff/ | the sign-off configuration, the specification's locked rows and the pending list |
| tools/ | the netlist generator, the phase-margin measurement and the layout rule script |
| tests/ | unit tests of the measurements, planted faults and their cases |
| doc/ | the design review table and design notes |
