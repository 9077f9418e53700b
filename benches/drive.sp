* Gate drive of the amplifier on a 50 mV input step and a 50 mV step of vout

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
* vref steps up 50 mV at 50 us and back at 70 us.
vsupply vin 0 {vdd}
vreference vref_source 0 pwl(0 {vref} 50u {vref} 50.005u {vref + 0.05} 70u {vref + 0.05} 70.005u {vref})
rreference vref_source vref 10k

* CODE 16, SEARCH IDLE
vlow low 0 0
vhigh high 0 {vclk}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
rbusy low busy 1k
rstrobe low cmp_clk 1k

xdut vin 0 vout vref vin out gate code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* GATE CURRENT
* Positive current flows from the amplifier's output into the gate node.
vsense out gate 0

* LOAD
* 10 nF from a stepped source moves vout 50 mV down at 10 us and back at 30 us
* in 20 ns, while the loop stays closed at DC.
iload vout 0 1m
con_chip vout 0 100p
vkick kick 0 pwl(0 0 10u 0 10.02u -0.0505 30u -0.0505 30.02u 0)
ckick kick vout 10n

* OPERATING POINT
.param guess_vin={vdd} guess_ma=20
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(gate)={guess_gate} v(out)={guess_gate}

.control
save v(vout) v(gate) i(vsense) v(xdut.load)
tran 5n 90u 0 20n

let end_at = time[length(time) - 1]
if end_at < 89.9u
  echo "drive: the transient stopped at $&end_at s"
  quit 1
end

* The search sink must stay off, or the load is not the bench's.
meas tran sink_enable max v(xdut.load) from=5u to=90u
if sink_enable > 0.3
  echo "drive: search sink enabled during the measurement"
  quit 1
end

* PEAK GATE CURRENTS
meas tran couple_low min i(vsense) from=10u to=20u
meas tran couple_high max i(vsense) from=30u to=40u
meas tran step_low min i(vsense) from=50u to=60u
meas tran step_high max i(vsense) from=70u to=80u
meas tran kick_depth min v(vout) from=10u to=11u
meas tran vout_before avg v(vout) from=9u to=10u
let couple_sink_ua = -1e6 * couple_low
let couple_source_ua = 1e6 * couple_high
let sink_ua = -1e6 * step_low
let source_ua = 1e6 * step_high
let kick_mv = 1000 * (vout_before - kick_depth)
print sink_ua source_ua couple_sink_ua couple_source_ua kick_mv

* RUN COST
rusage all
.endc

.end
