AMBRO start-up with en tied to a rising VIN

.include ../spice/ambro.spice

.param ramp=100u

* SUPPLY AND PINS
vvin vin 0 pwl(0 0 {ramp} {vdd})
ren vin en 1k
vref ref_src 0 {vref}
rref ref_src vref 10k
* The clock starts 100 ns in. An edge in the first nanoseconds, followed by a
* step that the solver rejects, sets the time behind the Icarus co-simulation,
* which then stops with "time reversal".
vclk clk_src 0 pulse(0 {vclk} 100n 2n 2n 248n 500n)
rclk clk_src clk 1k
rslow slow_trim 0 10k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* LOAD
* 120 kOhm is the 10 uA floor.
rload vout 0 120k
cload vout 0 100p

* CONTROLLER EDGE CHARGE
* The current of 1 pF on the pin sets it. ddt() of a node in a B source
* returned 53 mA for 0.4 ns at one falling edge, 50 times the edge's charge.
vclk_sense clk clk_sense 0
cclk_sense clk_sense 0 1p
bedge vout 0 i = 0.375 * abs(i(vclk_sense))

* PIN LOADS
cdone trim_done 0 20f
ccode0 trim_code0 0 20f
ccode1 trim_code1 0 20f
ccode2 trim_code2 0 20f
ccode3 trim_code3 0 20f
ccode4 trim_code4 0 20f

.control
save v(vout) v(vin) v(trim_done) v(xdut.rst_n)

* RUN TO DONE, THEN 15 US MORE
* vout can be up to 2.5% off for some 10 us after done, so the trimmed output
* is read 15 us after done.
stop when v(trim_done) > 0.6
tran 5n 250u 0 50n
let done_at = time[length(time)-1]
delete all
let end_at = done_at + 15u
stop when time > $&end_at
resume
let end_at = time[length(time)-1]

* FIGURES
meas tran ramp_peak_v max v(vout)
meas tran reset_time when v(xdut.rst_n)=0.5 rise=1
meas tran vin_at_reset_v find v(vin) at=reset_time
meas tran vout_at_reset_v find v(vout) at=reset_time
let final_from = end_at - 1u
meas tran vout_final_v avg v(vout) from=$&final_from to=$&end_at
let ramp_trim_error_pct = 100 * abs(vout_final_v - 1.2) / 1.2
print ramp_trim_error_pct

* RUN COST
rusage all
.endc

.end
