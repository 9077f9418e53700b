# Controller bench and reset test

The trim controller (rtl/trim_ctrl.sv) is checked in Icarus in two ways. The bench
benches/logic/trim_tb.sv runs the controller inside the real-number model of the regulator
(model/ambro_model.sv), where every case has a known final code. The reset test
benches/logic/reset_tb.sv drives the controller alone and looks for unknown outputs after reset.
Both are the command bench `logic` of signoff/ambro.toml, which runs benches/logic/run.tcl and
prints the figures of rows logic_bench (failures) and logic_reset (reset_unknown_outputs).
`make logic` does the same outside signoff and leaves the logs in build/logic.

## Known answers

The model's comparator keeps the trial code c when 0.4990 vout(c) + offset < vref, with
vout(c) = 1.2 V (1 + 0.004 (c - 16)) at vref = 0.6 V. The final code of a search is therefore the
highest code that meets this, or 0 if none does. The thresholds of neighbouring codes lie 2.4 mV
apart at the comparator, so each case puts the fixed-tap offset midway between the threshold of its
expected code and the next one. Settling and rounding then have 1.2 mV of margin either way.

Every case is a run of its own with its own model, because each model integrates in 1 ns steps
until the run ends. The clock is 2 MHz, en rises at 1 us, VIN is 3.3 V and the load 1 mA unless the
table says otherwise.

| Case | Offset (mV) | Expected code | What else it does |
|---|---|---|---|
| nominal | 0 | 16 | the fixed tap at its design ratio |
| code_0 | +38.33 | 0 | |
| code_1 | +35.93 | 1 | |
| code_15 | +2.40 | 15 | |
| code_17 | -2.39 | 17 | |
| code_30 | -33.53 | 30 | |
| code_31 | -35.93 | 31 | |
| clock_stop | -11.97 | 21 | the clock stops low 5 us after done, then 50 us with the trim held |
| en_drop | +16.77 | 9 | en falls 1 us after the third strobe for 10 us, then a fresh search |
| vin_dip | -23.95 | 26 | VIN ramps to 1.9 V in 1 us after the second strobe, holds 9 us and ramps back |
| load_step | +9.58 | 12 | 10 uA during the search, then with the clock stopped 10 uA to 20 mA in 1 us, 20 us, and back |
| slow_board | 0 | 16 | slow_trim high, 1 uF on the board, model steps of 10 ns |

Every case checks the final code 5 us after done, and that the code held by the VIN-side latches
equals it. In clock_stop and load_step, done, the code, the latched code and rst_n must not move at
all while the clock is stopped. In en_drop and vin_dip, rst_n must be low by the end of the
disturbance, with code 16, busy high, done low and cmp_clk low, and the second search must end on
the expected code.

## Sequence checks

These run in every case, on the signals of the model and its controller:

- busy is the inverse of done whenever rst_n is high, read 100 ns after each clock edge, and
  cmp_clk is low after done.
- Exactly five strobes come between the release of rst_n and done, and none after done.
- The first strobe opens clock cycle 20 + S after the release and each further strobe comes S + 1
  cycles after the one before, with S = 8 (1024 with slow_trim). Each strobe lasts the clock's
  high phase.
- At strobe k the controller's code holds the decisions so far, the trial bit 4 - k set and the
  lower bits clear, so the bits are decided MSB first.
- done rises two clock cycles after the fifth strobe, and the final code equals the comparator's
  five decisions, read at the falling edge of each strobe.

A case prints one line, PASS or FAIL, with its name, the code it saw and the first issue if there
is one. The runner refuses a log where a case printed neither, where the count in the summary does
not match the FAIL lines, or where a run is missing, and it stops on any failure of iverilog or
vvp.

## Reset test

The reset test drives clk, rst_n, slow_trim and a comparator stand-in to known levels. From a fresh
release it runs the controller into each of its states (START, SETTLE, STROBE, HOLD and PARKED),
with slow_trim low and high, and asserts rst_n a quarter cycle into the high phase of the cycle
that entered the state, or into its low phase. In the high phase of STROBE, cmp_clk is high when
rst_n falls. Two more cases assert rst_n in the low phase of the last SETTLE cycle, when the
falling edge has armed the strobe gate. A first case holds rst_n low from time zero, when every
flip-flop starts unknown. Each case reads code, busy, cmp_clk and done every half cycle through
four cycles of reset and six after the release, and counts each output that was ever unknown.
The test stops without a figure if a state is not reached within 6000 cycles or has been left
when rst_n falls.

Scratch copies of the controller showed that the test sees such faults. Without the reset of
code it counts 8 unknown outputs (code is unknown until the search has set every bit), and
without the reset of the strobe gate it counts 1 (cmp_clk at power-up). Without the HOLD state it
stops at that state with no figure.

## Results

The runs below used the model of commit 702aa0c, one run at a time on one core. `make logic`
took 2 min 53 s.

| Run | Result | Wall time |
|---|---|---|
| each of nominal, code_0 to code_31 | PASS, done at 35.8 us | 8 to 9 s each |
| clock_stop, en_drop, vin_dip | PASS | 12 to 19 s each |
| load_step | PASS, vout down to 1.003 V, trim held | 21 s |
| slow_board | PASS, done at 2580.8 us | 51 s |
| reset test, 23 cases | 0 unknown outputs | 0.1 s |

## The board case and the model

With the model's first version (commit 1820fb5), slow_board ended on code 15. There vout was
1.707 V at 20 us and fell from there at about 1.1 V/ms, so at the first strobe (528.75 us) it was
still 1.2041 V and the MSB was dropped. A scratch run with 1 ns model steps took
500 s and gave the same code and voltages within 0.1 mV, so the 10 ns steps were not the cause.

With commit 702aa0c the case ends on code 16, with vout at 1.397 V at 20 us. The search still
does not see a settled output. At the first strobe vout is 1.1999 V, so the fixed tap lies only
1.07 mV below vref. With code 24 latched and the pass gate at VIN, vout rises from 1.230 V to
1.243 V over 400 us, although the load and the search sink should pull it down at about 1.1 V/ms.
The transistor-level start-up with the same settings (`make slow_trim`) peaks at 1.245 V and ends
on code 16.

## Planted fault

tests/faults/trim_keep_sense.patch inverts the kept-bit sense, so the controller clears the trial
bit when the comparator reports the fixed tap below vref. Its [[fault]] entry in signoff/ambro.toml
reruns row logic_bench on a patched copy. With the fault every one of the 12 cases fails. Each
search moves away from the threshold and ends on code 0 or 31, and the MSB-first check already
fails at the second strobe. A signoff run of a scratch configuration that held only the logic
bench and this fault (spec and faults, 6 min 46 s) gave 0 failures and 0 unknown outputs on the
clean copy, and the faults check reported the fault caught by logic_bench with 12 failures.
