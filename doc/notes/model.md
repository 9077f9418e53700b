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
| Divider | lead state u | fb = beta_fast vout + u, lead_tau du/dt = beta(code) vout + ref_share vref - fb |
| Fixed tap | fix | fix_tau dfix/dt = fix_ratio vout - fix |
| Main path | i_main | di_main/dt = 2 pi f_pole (I_ota(fb - vref, gate) - i_main) |
| C1 and Rn | v1 = vout - nr | C1 dv1/dt = (nr - nr_rest)/Rn - dI_MyN |
| C2 and Rp | v2 = vout - ps | C2 dv2/dt = dI_MyP + (ps - ps_rest)/Rp |
| Class-AB output | | dI_MyN = I_MyN(VGS_rest - (nr - nr_rest)) - I_MyN(VGS_rest), dI_MyP likewise with VSG_rest + (ps - ps_rest) |
| Slew enhancement | s = fbs - vref, i_up, i_down | see below |
| Gate and output | gate, vout | Cg dgate/dt + Cm (dgate/dt - dvout/dt) = i_main + dI_MyP - dI_MyN + i_up - i_down; Cout dvout/dt + Cm (dvout/dt - dgate/dt) = I_pass - iload - vout/R_div - i_sink - i1 - i2 |
| Board | v_board | Cout = C_CHIP + C_BOARD, vout = v_board + R_BOARD C_BOARD dv_board/dt |

I_ota is the amplifier's static output current against its input error, read at the two gate
voltages where the pass device carries 20 mA and 10 uA and interpolated between them, so it holds
the class-AB current limit and the output conductance. Device currents (pass, MyN, MyP) are
interpolated in their logarithm, so the weak-inversion end keeps its slope. The pass current falls
off within about 0.2 V of VIN, and the gate and vout are held between the rails.

The amplifier's input attenuator appears twice. The main path's table is read with fb driven from
a source, so it holds the attenuator's own split (130 kOhm of 189 kOhm). The attenuator and the
boost's 1 MOhm and 2 pF also load the tap, which the divider run sees (below), so fb in the model
is the loaded tap, with its share ref_share of the reference. At tt the table's slope at zero
error is 105 uA/V, against 153 uA/V with the series arm shorted (side run
/tmp/ambro_model_work/att_check of the same deck, schematic), and ref_share is 0.456 in run
/tmp/model_run. The tap's error thus reaches the quad at 0.69 x 0.544 = 0.375 at low frequencies.
Above the lead the capacitor carries the upper run and the load matters less: the fast share is
0.516 with the load and 0.553 without it.

The 1 nH of the board network is left out. With the on-chip 100 pF it resonates near 500 MHz,
far above the loop, and the fixed step cannot follow it. R_BOARD is much faster than the step too,
so the board capacitor takes its share of every charge and vout sits above it by the drop.

The sequence follows the plan: ready 5 us after en once VIN is above 2.2 V (low again below
2.0 V or with en low), rst_n once ready is high and vout has passed 1.0 V, the latches forced to
code 16 while ready is low and loaded only while busy is high, the 100 uA search sink on with
load, and the comparator deciding fix + FIX_OFFSET < vref at each strobe. The controller draws
0.45 pC from vout at each clock edge.

Without a parameter file the model takes typical values typed from the plan's sizing. The
controller's bench uses those, so its known answers are the plan's own numbers. The plan has no
slew enhancement and no attenuator, so the typical values set both boost limits and ref_share to
zero.

### Slew enhancement

The boost compares fb with fbs. fbs follows vref at once and fb over boost_tau, so the model
carries s = fbs - vref with boost_tau ds/dt = fb - vref - s. With e = fb - fbs, each side drives
the gate with a current that starts at its dead zone and bends over to its limit as the pair's
tail current runs out:

| Side | Target | Follows with |
|---|---|---|
| Sink (i_down, out of the gate) | I_lim tanh(g (-e - e_dz) / I_lim) for -e > e_dz, else 0 | t_on while it rises, t_off while it falls |
| Source (i_up, into the gate) | I_lim tanh(g (e - e_dz) / I_lim) for e > e_dz, at most I_pass / 22 | the same |

Each side has its own dead zone e_dz, slope g, limit I_lim and on and off times, from the boost
run at the corner. Three parts are modelled simply:

- The high-pass is a single time constant, read from the boost run (1 MOhm and 2 pF in the
  schematic).
- The source side's copy of the pass device is a hard limit at 1/22 of the model's pass current,
  the ratio of the widths (880 um and 40 um). The copy works in triode, so the circuit limits
  lower and more softly. In side run /tmp/ambro_model_work/explore1 (schematic, tt, out held
  0.8 V below VIN, 0.88 mA in the pass device), the source side gave 27 uA at 40 mV and 36 uA at 110 mV of e, where the model gives
  40 uA for both.
- The arming latch is set while ready is high once vref - fb falls below the sink side's dead
  zone, and cleared while ready is low. Until it is set, s is held at 0 and both currents are
  off. In the circuit sk sets it when the sink side's excess falls under 0.1 uA, which lies at
  the same edge.

## Parameters from block runs

benches/model/run.tcl runs at each corner of a signoff run, in the run's own folder, on the
netlists that signoff hands it (the extracted amplifier where the configuration has its layout).

| Run | Deck | Gives |
|---|---|---|
| pass | benches/model/pass.sp | drain current against VSG in 10 mV steps, vout at 1.2 V; gate capacitance to VIN and to vout at 1 MHz in 0.3 V steps |
| ota | benches/model/ota.sp, with the bias block | output current against fb - ref from -200 to 200 mV at the two gate voltages; the main path's -3 dB frequency; the output node's capacitance; nr, ps, da, dl and fr at rest |
| elements | typed from the amplifier's own netlist | C1, C2, Rn and Rp set alone; MyN and MyP swept alone at their rest drain voltages |
| divider | benches/model/divider.sp, with the lead capacitor, the mux and the amplifier's input network | fb at each of the 32 codes with the reference at vref and at 0 V, the fixed tap, the divider current, the lead and the fixed-tap pole at code 16 |
| boost | benches/model/boost.sp, two amplifiers with their bias blocks | boost current and fb - fbs against steps of fb |

The element run picks its devices from the amplifier's netlist by their nets (C1 between nr and
vout, MyN with its gate on da between fr and nr, and so on), so it works on the hand-written and on
the extracted netlist alike. The divider run takes the amplifier's input network the same way:
every resistor and capacitor reached from fb without passing ref, vss, vin or vout. The
measurement code is benches/model/parameters.tcl, with its tests in tests/model_bench.test.

The boost run steps fb from ref by -120, -90, -60, -45, -30, -20 and -15 mV, then by the same
steps upward, each for 0.5 us and 12 us apart, six time constants of fbs. out is held where the
pass device carries 20 mA (no lower than 0.5 V), so the copy in the source side does not limit.
A second amplifier on the same fb has ready low and stays disarmed, and the difference of the two
output currents is the boost alone. fbs is read by its name inside the amplifier, so an extracted
amplifier must carry that label. For each step the measurement takes the peak current and e at
the moment of the peak. There the current stands still, so the pair lies on the static curve
although fbs has moved. A step whose peak stays under 2% of its side's largest is taken as no
current up to its largest e. A least-squares fit (Levenberg-Marquardt) gives the dead zone, slope
and limit of each side, and it stops the bench if a side has fewer than three steps beyond its
dead zone or misses its points by more than a tenth of the largest current (rms). The on time
runs from the step to half the peak and the off time from the step's end to a tenth of the
current left, both on the step nearest 60 mV, and they become time constants through ln 2 and
ln 10. boost_tau comes from the decay of e between a tenth and nine tenths of the largest step.

| Corner | Sink e_dz | g | I_lim | t_on | t_off | Source e_dz | g | I_lim | t_on | t_off | boost_tau |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.6 mV | 0.44 mA/V | 35.3 uA | 101 ns | 22 ns | 16.3 mV | 2.31 mA/V | 120.1 uA | 161 ns | 27 ns | 2.04 us |
| slow_cold | 6.9 mV | 0.26 mA/V | 15.8 uA | 125 ns | 23 ns | 16.6 mV | 1.73 mA/V | 66.5 uA | 198 ns | 28 ns | 3.25 us |
| fast_hot | 12.3 mV | 0.57 mA/V | 56.2 uA | 92 ns | 22 ns | 18.3 mV | 2.44 mA/V | 166.4 uA | 131 ns | 28 ns | 1.10 us |

These come from the run in the results below (schematic). The tail and the chains' gain set the
limits, so they follow the bias current over the corners, and the rhigh resistor sets boost_tau.

The bench then runs the model through its own trim and applies the undershoot row's step
(10 uA to 20 mA and back, 1 us edges, 100 pF) at 60 us, and runs benches/load_step.sp on the
transistors with the same netlists. One Tcl measurement reads both waveforms with the windows of
the load-step bench. It prints the model's and the transistors' undershoot and overshoot under
names that say which is which, and the errors of the model against the transistors.

## Results

Run /tmp/model_run, `signoff sim signoff/ambro.toml model --corner tt,slow_cold,fast_hot
--schematic --samples 0 -j 3 --out /tmp/model_run`. The model is compared with the schematic of
every block (the drawn amplifier has no boost yet), nominal devices:

| Corner | Undershoot, model | Undershoot, schematic | Error | Overshoot, model | Overshoot, schematic | Error |
|---|---|---|---|---|---|---|
| tt | 130.1 mV | 125.1 mV | 4.0% | 113.0 mV | 128.8 mV | 12.2% |
| slow_cold | 121.4 mV | 115.7 mV | 4.9% | 116.5 mV | 104.0 mV | 12.1% |
| fast_hot | 151.3 mV | 145.3 mV | 4.2% | 143.2 mV | 158.2 mV | 9.5% |

Rows model_agreement, model_undershoot and model_overshoot are met at all three corners. The
model's trim ended at code 16 at all three. The run took 4 min 3 s of CPU (user plus system),
about 80 s a corner, of which the boost run is about 15 s.

Model-only reruns on the parameter files of this run show what the two additions carry. With
both boost limits set to zero the model gives 132.6, 122.4 and 155.0 mV of undershoot and 175.5,
179.7 and 196.6 mV of overshoot (tt, slow_cold, fast_hot). With the divider read without the
input network on fb it gives 129.3, 121.0 and 149.9 mV, and 103.9, 108.5 and 119.9 mV. The sink
side is too weak to move the undershoot much, while the source side sets the overshoot.

The model's overshoot is 12% low at tt, 10% low at fast_hot and 12% high at slow_cold. The copy
limit of the source side is the roughest part of the boost and acts on that edge, but no row
binds the overshoot error, so this has not been looked at further.

## Planted fault

tests/faults/pass_width_digit.patch drops a zero from the pass device's width (88 um for 880 um).
The pass table then never reaches 20 mA, so the bench reads the amplifier with the gate at ground
and holds out at 0.5 V in the boost run. In run /tmp/ambro_model_work/fault_run (model bench at tt
and fast_hot on a patched copy, schematic) the model's undershoot reached 1242 mV at both corners,
against the 200 mV of row model_undershoot. The schematic fell by 2.7 V and 2.5 V on the same step.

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
- The last sample of a step above the threshold lies on the falling edge of fb, where e has
  already dropped. Read there, boost_tau came out at 0.22 us, so it is read at nine tenths of
  the step.
- A search along one parameter at a time stopped in the valley between slope and limit (2.01 and
  118 for a known 2 and 120), so the fit takes Levenberg-Marquardt steps.
- With a 50 ns step limit the boost run gives the same figures within 1% as with 10 ns, in 15 s
  of CPU instead of 47 s.
- With the boost in the typical values, the controller's slow_board case ended on code 15. The
  typical loop swings by about 10 mV at vout with 1 uF on the board, with or without the boost,
  so the code of that case depends on where the swing is at each strobe. The typical values
  therefore leave the boost off.
