* Load step 10 uA to 20 mA and back with 1 us edges at 100 pF

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* CODE 16
vlow low 0 0
vhigh high 0 {vclk}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
rstrobe low cmp_clk 1k

* LATCH LOAD
* One busy pulse with the code applied loads the latches, then the search sink stays off.
vbusy busy_source 0 pwl(0 0 2u 0 2.02u {vclk} 3u {vclk} 3.02u 0)
rbusy busy_source busy 1k

xdut vin 0 vout vref vin out out code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
iload vout 0 pwl(0 10u 10u 10u 11u 20m 30u 20m 31u 10u)
con_chip vout 0 100p

* OPERATING POINT
* First guesses of every node at code 16 for the supply at t = 0, typed out by
* tools/gen_nodeset.tcl. The 1 TOhm shunt on each node (rshunt, in the
* configuration's options) lets the solver through the nodes that only
* leakage defines while the comparator is idle.
.param guess_vin={vdd} guess_ma=0.01
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(out)={guess_gate}

.control
save v(vout) v(out) v(xdut.load)
tran 5n 50u

meas tran settled_low avg v(vout) from=9u to=10u
meas tran dip min v(vout) from=10u to=30u
meas tran settled_high avg v(vout) from=29u to=30u
meas tran peak max v(vout) from=30u to=50u
meas tran sink_enable max v(xdut.load) from=8u to=50u

* The search sink must stay off, or the load is not the bench's.
if sink_enable < 0.5
  let undershoot_mv = 1000 * (settled_low - dip)
  let overshoot_mv = 1000 * (peak - settled_high)
  print undershoot_mv overshoot_mv
else
  echo "load_step: search sink enabled during the measurement"
end

* RUN COST
rusage all
.endc

.end
