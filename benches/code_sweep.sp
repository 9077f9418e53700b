AMBRO static sweep of the 32 trim codes at 1 mA

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
vvin vin 0 pwl(0 0 0.5u {vdd})
vref ref_src 0 {vref}
rref ref_src vref 10k

* CODE SEQUENCE
* Code k is applied from 20 us + k * 12 us, loaded by a 0.5 us busy pulse one
* microsecond later, and read over the last microsecond with busy low. vout
* needs some 10 us to settle after the pulse, so a slot is 12 us.
.param start=20u slot=12u
.csparam start={start}
.csparam slot={slot}
* Bit i is a square wave of period 2^(i+1) slots that first rises at start +
* 2^i slots, so the slot number counts up in binary; 5 ns edges.
vcode0 code0_src 0 pulse(0 {vclk} {start + 1 * slot} 5n 5n {1 * slot - 5n} {2 * slot})
vcode1 code1_src 0 pulse(0 {vclk} {start + 2 * slot} 5n 5n {2 * slot - 5n} {4 * slot})
vcode2 code2_src 0 pulse(0 {vclk} {start + 4 * slot} 5n 5n {4 * slot - 5n} {8 * slot})
vcode3 code3_src 0 pulse(0 {vclk} {start + 8 * slot} 5n 5n {8 * slot - 5n} {16 * slot})
vcode4 code4_src 0 pulse(0 {vclk} {start + 16 * slot} 5n 5n {16 * slot - 5n} {32 * slot})
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
ccode0 code0 0 2p
ccode1 code1 0 2p
ccode2 code2 0 2p
ccode3 code3 0 2p
ccode4 code4 0 2p
vbusy busy_src 0 pulse(0 {vclk} {start + 1u} 2n 2n 0.5u {slot})
rbusy busy_src busy 1k
vstrobe strobe_src 0 0
rstrobe strobe_src cmp_clk 1k

xdut vin 0 vout vref vin out out code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
rload vout 0 1.2k
cload vout 0 100p

.control
save v(vout) v(xdut.fix) v(vref) v(xdut.load)
* Steps of at most 15 ns: with the extracted amplifier and 50 ns, and with the
* comparator's preamp biased from ready on and 20 ns, the run stopped at ready
* with "timestep too small" at vref.
let sweep_end = start + 32 * slot
tran 5n $&sweep_end 0 15n

* A run that stopped early reads no code.
let end_at = time[length(time) - 1]
if end_at < sweep_end - 100n
  echo "code_sweep: the transient stopped at $&end_at s"
  quit 1
end

* READ EACH CODE
let margin = vector(32)
let vout_code = vector(32)
let code = 0
while code < 32
  let read_from = start + (code + 1) * slot - 1u
  let read_to = read_from + 1u
  let fix_v = 1e9
  meas tran fix_v avg v(xdut.fix) from=$&read_from to=$&read_to
  let vref_v = 1e9
  meas tran vref_v avg v(vref) from=$&read_from to=$&read_to
  let vout_v = 1e9
  meas tran vout_v avg v(vout) from=$&read_from to=$&read_to
  let sink = 1e9
  meas tran sink max v(xdut.load) from=$&read_from to=$&read_to
  if fix_v > 1e8 or vref_v > 1e8 or vout_v > 1e8 or sink > 1e8
    echo "code_sweep: a measure failed at code $&code"
    quit 1
  end
  if sink > 0.3
    echo "code_sweep: search sink on while code $&code was read"
    quit 1
  end
  let margin[code] = 1000 * (fix_v - vref_v)
  let vout_code[code] = vout_v
  let code = code + 1
end

* The search keeps a bit while the fixed tap is below vref, so it ends on the
* highest code below the threshold.
let static_code = -1
let steps_down = 0
let code = 0
while code < 32
  if margin[code] < 0
    let static_code = code
  end
  if code > 0
    if vout_code[code] <= vout_code[code - 1]
      let steps_down = steps_down + 1
    end
  end
  let code = code + 1
end
let vout_code16_v = vout_code[16]
let step_pct = 100 * (vout_code[31] - vout_code[0]) / 31 / 1.2
print static_code steps_down vout_code16_v step_pct

* RUN COST
rusage all
.endc

.end
