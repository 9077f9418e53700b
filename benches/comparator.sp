* comparator trip point, swept up and down through the real source networks

* SUPPLY, BIAS AND VOUT
* Both supplies ramp from zero, so the operating point is the trivial one.
vin vin 0 pwl(0 0 1u {vdd})
vout vout 0 pwl(0 0 1u 1.2)
xbias vin 0 vin ready ip_ota ip_cmp ip_sink ip_rst ip_shu1 ip_shu2 bias
xdota ip_ota ip_ota 0 0 sg13_hv_nmos w=2u l=2u
xdsink ip_sink ip_sink 0 0 sg13_hv_nmos w=2u l=2u
xdrst ip_rst ip_rst 0 0 sg13_hv_nmos w=2u l=2u
xdshu1 ip_shu1 ip_shu1 0 0 sg13_hv_nmos w=2u l=2u

* REFERENCE, 10 kOHM SOURCE
vref vref_src 0 {vref}
rref vref_src vref 10k

* FIXED TAP, 150 KOHM THEVENIN SOURCE WITH ITS 2 PF
* Held at vref - span for four strobes, then 0.25 mV steps every 2 us up to
* vref + span and back down, with a strobe 1 us into each step. 5 mV covers the
* nominal devices with room; the mismatch runs set 10 mV. A trip point outside
* the span gives no crossing, and the run fails.
.param span=5m
.param steps_up={floor(2 * span / 0.25m + 0.5)}
.csparam tstop={18u + 2u * (2 * steps_up + 2)}
.csparam tdown={18u + 2u * (steps_up + 1)}
btap tap_src 0 v = {vref} - {span} + 0.25m * (floor(max(time - 18u, 0) / 2u) <= {steps_up} ? floor(max(time - 18u, 0) / 2u) : {2 * steps_up} - floor(max(time - 18u, 0) / 2u))
rtap tap_src fix 150k
xctap fix 0 cap_cmim w=36.5u l=36.5u

* CONTROLLER SIDE, VOUT LEVELS THROUGH 1 KOHM AND 2 NS EDGES
vclk clk_src 0 pulse(0 {vclk} 11u 2n 2n 250n 2u)
rclk clk_src cmp_clk 1k
xstrobe vin 0 vout cmp_clk ready ip_shu2 strobe shift_up

* DEVICE UNDER TEST AND ITS LOAD
xcmp vin 0 fix vref strobe ip_cmp above comparator
xdown vout 0 above cmp shift_down
ccmp cmp 0 5f

.control
* A 5 ns step limit keeps the StrongARM from flipping on the solver's long
* steps at the strobe's falling edge.
save v(vin) v(vref_src) v(above) v(tap_src) v(vref) v(fix) v(strobe) v(ready)
tran 10n $&tstop 0 5n
meas tran vsupply find v(vin) at=2u
let vhalf = vsupply/2
meas tran t_up when v(above)=$&vhalf rise=1 td=18u
meas tran v_up find v(tap_src) at=$&t_up
meas tran t_down when v(above)=$&vhalf fall=1 td=$&tdown
meas tran v_down find v(tap_src) at=$&t_down
meas tran v_ref find v(vref_src) at=2u
* Each trip point lies half a step short of the first step that flips out.
let trip_up_mv = (v_up - v_ref) * 1e3 - 0.125
let trip_down_mv = (v_down - v_ref) * 1e3 + 0.125
let hysteresis_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv hysteresis_mv

* RUN COST
rusage all
.endc
.end
