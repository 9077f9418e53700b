* Ringing after a small load step at one point of the phase-margin grid

.include ../spice/ambro_analog.spice

.param iload=200u cext=1u settle=60u window=150u step_max=200n
.csparam settle={settle}
.csparam window={window}
.csparam step_max={step_max}

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference vref_source 0 {vref}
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

xdut vin 0 vout vref vin out out code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
* A tenth of the load added in 10 ns keeps the loop near its small-signal point.
iload vout 0 pwl(0 {iload} {settle} {iload} {settle + 10n} {1.1 * iload})
con_chip vout 0 100p
rtrace vout trace 0.2
ltrace trace board 1n
resr board esr 20m
cboard esr 0 {cext}

* DEVIATION IN MILLIVOLTS
* meas keeps seven digits, 1 uV at 1.2 V, while the dip at 10 uA and 1 uF is
* some 30 uV, so the measurements read vout less 1.2 V, scaled to mV.
edeviation deviation 0 vol = '1000 * (v(vout) - 1.2)'

* OPERATING POINT
.param guess_vin={vdd} guess_ma={iload * 1000}
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(out)={guess_gate}

.control
save v(vout) v(deviation)
let stop_at = settle + window
tran 5n $&stop_at 0 $&step_max

let end_at = time[length(time) - 1]
if end_at < stop_at - 1n
  echo "pm_ring: the transient stopped at $&end_at s"
  quit 1
end

* REBOUND OVER DIP
* Both against the level at the end of the window, where the step has settled.
let final_from = stop_at - 10u
meas tran final avg v(deviation) from=$&final_from to=$&stop_at
meas tran low min v(deviation) from=$&settle to=$&stop_at
let near_low = low + 0.05 * (final - low)
meas tran low_at when v(deviation)=near_low fall=1 td=$&settle
meas tran high max v(deviation) from=$&low_at to=$&stop_at
let dip_mv = final - low
let rebound_mv = high - final
let rebound_ratio = rebound_mv / dip_mv
print dip_mv rebound_mv rebound_ratio

* RUN COST
rusage all
.endc

.end
