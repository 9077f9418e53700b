# Real-number model

model/ambro_model.sv stands in for the transistors of AMBRO at chip level. It has the IP's pins,
with vin, vref and vout as reals and the digital pins as logic, plus a real iload input, because a
real-valued net carries no current. It instantiates rtl/trim_ctrl.sv, so the controller that runs
in the model is the one that is synthesised.

## Equations

The loop is solved with explicit steps of 0.25 ns (four steps in every nanosecond of simulated
time, or STEP_NS/4 where a slow run sets STEP_NS).

| Section | State | Equation |
|---|---|---|
| Divider | slow vout u | fb = beta(code) u + beta_fast (vout - u), lead_tau du/dt = vout - u |
| Fixed tap | fix | fix_tau dfix/dt = fix_ratio (u + beta_fast / beta(16) (vout - u)) - fix |
| Main path | i_main | di_main/dt = 2 pi f_pole (I_ota(fb - vref, gate) - i_main) |
| C1 and Rn | v1 = vout - nr | C1 dv1/dt = (nr - nr_rest)/Rn - dI_MyN |
| C2 and Rp | v2 = vout - ps | C2 dv2/dt = dI_MyP + (ps - ps_rest)/Rp |
| Class-AB output | | dI_MyN = I_MyN(VGS_rest - (nr - nr_rest)) - I_MyN(VGS_rest), dI_MyP likewise with VSG_rest + (ps - ps_rest) |
| Gate lag-lead | v_lag | cz dv_lag/dt = i_lag + i_follow, i_lag = (gate - v_lag) / rz, or / R_track while the switch is on |
| Lag follower | | i_follow = K_f (gate - v_lag - V_f)^2 above V_f, else 0 |
| Cc with rc | v_cc = gate - miller | Cc dv_cc/dt = i_cc = (gate - vout - v_cc) / rc |
| Gate and output | gate, vout | Cg dgate/dt + Cm (dgate/dt - dvout/dt) = i_main + dI_MyP - dI_MyN - i_lag - i_cc; Cout dvout/dt + Cm (dvout/dt - dgate/dt) = I_pass - iload - vout/R_div - i_sink - i1 - i2 + i_cc |
| Board | v_board | Cout = C_CHIP + C_BOARD, vout = v_board + R_BOARD C_BOARD dv_board/dt |

Cm is the gate-to-vout capacitance of the pass block less Cc, which has its own branch. The pass
run reads that capacitance at 1 MHz, where rc lowers Cc's share by 1 / (1 + (w rc Cc)^2), so the
same factor is taken off. The tracking switch is on until vout is good, and for at least 2.8 us
after ready, with an on-resistance R_track of 0.7 kOhm (0.26 to 1.2 kOhm over the gate's range at
tt, from an operating-point run of the two 8 um devices). The follower's V_f of 0.83 V and K_f of 250 uA/V^2 are
fitted to a DC sweep of the device at tt with its source at 1.5 V. The divider's lead acts on
changes of vout only, since a code change selects a tap that already sits at its level. The fixed
tap lies in the same ladder under the lead capacitor as the code taps, so it carries the lead of
code 16.

I_ota is the amplifier's static output current against its input error, read at the two gate
voltages where the pass device carries 20 mA and 10 uA and interpolated between them, so it holds
the class-AB current limit and the output conductance. Device currents (pass, MyN, MyP) are
interpolated in their logarithm, so the weak-inversion end keeps its slope. The pass current falls
off within about 0.2 V of VIN, and the gate and vout are held between the rails.

The 1 nH of the board network is left out. With the on-chip 100 pF it resonates near 500 MHz,
far above the loop, and the fixed step cannot follow it. R_BOARD is much faster than the step too,
so the board capacitor takes its share of every charge and vout sits above it by the drop.

The sequence follows the plan: ready 5 us after en once VIN is above 2.2 V (low again below
2.0 V or with en low), rst_n once ready is high and vout has passed 1.0 V, the latches forced to
code 16 while ready is low and loaded only while busy is high, the 100 uA search sink on with
load, and the comparator deciding fix + FIX_OFFSET < vref at each strobe. The controller draws
0.45 pC from vout at each clock edge.

Without a parameter file the model takes typical values typed from the plan's sizing and the
block runs at tt: the pass device's current, the main path's static current from -600 to 600 mV
and its pole of 11 MHz. The lead in these values (beta_fast 0.667, lead_tau 2.3 us) is fitted to fb
against vout on the start-up ramp into 1 uF at tt, where fb runs 40 to 46 mV above its share of
vout and relaxes with about 2.3 us once the ramp ends. The small-signal fit of the block run (0.553
and 0.45 us at tt) leaves that excess out. Without it the model's start-up into 1 uF at 10 uA rose
past 1.29 V and its search ended on code 15. The controller's bench uses the typical values.

## Parameters from block runs

benches/model/run.tcl runs at each corner of a signoff run, in the run's own folder, on the
netlists that signoff hands it (the extracted amplifier where the configuration has its layout).

| Run | Deck | Gives |
|---|---|---|
| pass | benches/model/pass.sp | drain current against VSG in 10 mV steps, vout at 1.2 V; gate capacitance to VIN and to vout at 1 MHz in 0.3 V steps |
| ota | benches/model/ota.sp, with the bias block | output current against fb - ref from -600 to 600 mV at the two gate voltages; the main path's -3 dB frequency; the output node's capacitance; nr, ps, da, dl and fr at rest |
| elements | typed from the amplifier's and the pass block's own netlists | C1, C2, Rn, Rp, rz, cz, Cc and rc set alone; MyN and MyP swept alone at their rest drain voltages |
| divider | benches/model/divider.sp, with the lead capacitor and the mux | fb at each of the 32 codes, the fixed tap, the divider current, the lead and the fixed-tap pole at code 16 |

The element run picks its devices from the amplifier's netlist by their nets (C1 between nr and
vout, MyN with its gate on da between fr and nr, and so on), so it works on the hand-written and on
the extracted netlist alike. The measurement code is benches/model/parameters.tcl, with its tests
in tests/model_bench.test.

The bench then runs the model through its own trim and applies the undershoot row's step
(10 uA to 20 mA and back, 1 us edges, 100 pF) at 60 us, and runs benches/load_step.sp on the
transistors with the same netlists. One Tcl measurement reads both waveforms with the windows of
the load-step bench. It prints the model's and the transistors' undershoot and overshoot under
names that say which is which, and the errors of the model against the transistors.

## Results

From CI run J (commit c087e7d), extracted amplifier, other blocks schematic, nominal devices:

| Corner | Undershoot, model | Undershoot, transistors | Error | Overshoot, model | Overshoot, transistors | Error |
|---|---|---|---|---|---|---|
| tt | 103.7 mV | 103.0 mV | 0.7% | 148.8 mV | 136.0 mV | 9.4% |
| slow_cold | 94.0 mV | 93.7 mV | 0.3% | 149.3 mV | 131.7 mV | 13.3% |
| fast_hot | 125.3 mV | 122.2 mV | 2.6% | 170.7 mV | 158.0 mV | 8.0% |

The model's trim ended at code 16 at all three corners. Before the gate network was added to the
model, its undershoot stayed near the second cut's 123.6 mV at tt while the transistors read
102.9 mV, 20.8% apart. The transistors' undershoot fell because 3 kOhm in series with Cc and the
lag-lead branch act together: with the branch alone they read 120.8 mV at tt, with the resistor
alone 185.5 mV (extracted amplifier, `signoff sim` of load_step). The model follows once both are
in it.

The model's overshoot is 8% to 13% high. We think the main path's single pole overstates its
delay on the way back, but this has not been looked at further because no row binds it.

## Planted fault

tests/faults/pass_width_digit.patch drops a zero from the pass device's width (88 um for 880 um).
The pass table then never reaches 20 mA, so the bench reads the amplifier with the gate at ground,
and the model's undershoot reaches about 1.2 V at tt and fast_hot, against the 200 mV of row
model_undershoot. The transistors fall by 2.4 V on the same step.

## Traps met

- Icarus cannot pass a string-typed parameter on to an instance, from -P or from a literal, so
  PARAMETERS is untyped and becomes a string inside the model.
- Icarus takes no unpacked arrays as function arguments, so the tables are rows of one
  two-dimensional array, looked up by index.
- A `case` on a string compares it as a bit vector in Icarus, so the parameter names are matched
  with `==`.
- The first model searched its tables with a loop and took 8 minutes for 120 us. Evenly spaced
  tables, looked up by one index, brought 100 us to about 18 s.
- In the first fault run the gate was driven below ground and vout rose past VIN without bound,
  because the pass table had no drain-voltage term. The rails and the fall-off near VIN fixed it.
- A check that Cc lies below the pass block's gate-to-vout capacitance stopped the planted fault's
  run: with 88 um the pass device's own share is about 0.02 pF, less than the 0.02 pF by which rc
  lowers Cc's share at 1 MHz. The check was replaced by taking that factor off, with the difference
  held at zero or above.
- With the tracking switch on for the whole search, the controller's bench failed two of its twelve
  cases on the typical values: 70 pF on the gate slowed the 1 uF start-up (slow_board) into a 1.97 V
  peak and code 15, and the 10 uA search (load_step) ended on code 11. Releasing the switch 2.8 us
  after vout good (loop notes, The slow tail) passes all twelve.
- The light-load case with 1 uF (slow_board_light) ended on code 3 on the earlier typical values
  and release rule, as the transistors did. On the typical values of the block runs at tt, the
  release at good and the follower, it ends on code 16, and on code 7 with the earlier release
  rule. With the lead fitted to the start-up ramp on fb alone, the case code_15 ended on code 16:
  after good vout approaches its level from below while fb reads high, and the fixed tap, without
  the lead, read vout short of its level at the first strobe. With the same lead on the fixed tap,
  all thirteen cases pass.
