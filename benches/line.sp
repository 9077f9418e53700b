* Line regulation from VIN 2.5 V to 3.6 V at 20 mA

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
* The supply ramps over the whole range here, whatever the corner's vdd.
vsupply vin 0 pwl(0 2.5 20u 2.5 30u 3.6)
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
vbusy busy_source 0 pwl(0 0 2u 0 2.02u {vclk} 3u {vclk} 3.02u 0)
rbusy busy_source busy 1k

xdut vin 0 vout vref vin out out code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
iload vout 0 20m
con_chip vout 0 100p

* OPERATING POINT
* First guesses of every node at code 16 for the supply at t = 0, typed out by
* tools/gen_nodeset.tcl. The 1 TOhm shunt on each node (rshunt, in the
* configuration's options) lets the solver through the nodes that only
* leakage defines while the comparator is idle.
.param guess_vin=2.5 guess_ma=20
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(out)={guess_gate}

.control
save v(vout) v(xdut.load)
tran 5n 50u

meas tran vout_low avg v(vout) from=15u to=20u
meas tran vout_high avg v(vout) from=45u to=50u
meas tran sink_enable max v(xdut.load) from=10u to=50u

* The search sink must stay off, or the load is not the bench's.
if sink_enable < 0.5
  let line_reg_pct = 100 * abs(vout_high - vout_low) / vout_low
  print line_reg_pct
else
  echo "line: search sink enabled during the measurement"
end

* RUN COST
rusage all
.endc

.end
