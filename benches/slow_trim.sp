AMBRO start-up and trim with slow_trim high and 1 uF on the board

.include ../spice/ambro.spice

.param load_ma=1

* SUPPLY AND PINS
vvin vin 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
vref ref_src 0 {vref}
rref ref_src vref 10k
vclk clk_src 0 pulse(0 {vclk} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
rslow slow_trim vout 10k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* LOAD
* A resistor draws nothing below ground while vout is still low.
rload vout 0 {1.2k / max(load_ma, 1e-6)}
cchip vout 0 100p

* BOARD CAPACITOR
* The loop bench's 1 nH trace is left out. With the 100 pF on chip it rings near
* 500 MHz at every clock edge, which made this run more than five times slower,
* and it plays no part in a trial that settles over 512 us.
rtrace vout board 0.2
resr board esr 20m
cext esr 0 1u

* CONTROLLER EDGE CHARGE
* 0.45 pC for each clock edge at 1.2 V, drawn from vout as a 2 ns triangle on
* the clock's own edges and scaled with vout, the controller's supply. The clock
* runs through the whole record.
vedge edge 0 pulse(0 1 0 1n 1n 0 250n)
bedge vout 0 i = 0.375m * v(edge) * max(v(vout), 0)

* PIN LOADS
cdone trim_done 0 20f
ccode0 trim_code0 0 20f
ccode1 trim_code1 0 20f
ccode2 trim_code2 0 20f
ccode3 trim_code3 0 20f
ccode4 trim_code4 0 20f

.control
save v(vout) v(trim_done) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(xdut.rst_n)

* RUN TO DONE, THEN 50 US MORE
* The search takes about 2.6 ms. The board capacitor slows the recovery once
* the search sink turns off at done, so the record runs on longer than in the
* 100 pF start-up.
* The run pauses every 250 us to print the time reached, so the long run can
* be followed in its log.
let next_stop = 250u
stop when v(trim_done) > 0.6
stop when time > $&next_stop
tran 5n 6m 0 50n
let last_done = v(trim_done)[length(time)-1]
while last_done < 0.6 and next_stop < 6m
  echo "slow_trim: reached $&next_stop s"
  let next_stop = next_stop + 250u
  delete all
  stop when v(trim_done) > 0.6
  stop when time > $&next_stop
  resume
  let last_done = v(trim_done)[length(time)-1]
end
let done_at = time[length(time)-1]
delete all
let end_at = done_at + 50u
stop when time > $&end_at
resume
let end_at = time[length(time)-1]

* SEARCH
meas tran done_time when v(trim_done)=0.6 rise=1
meas tran reset_time when v(xdut.rst_n)=0.5 rise=1
meas tran vout_at_reset_v find v(vout) at=reset_time
meas tran vout_peak_v max v(vout)

* RESULT
let final_from = end_at - 5u
meas tran vout_final_v avg v(vout) from=$&final_from to=$&end_at
let trim_error_pct = 100 * abs(vout_final_v - 1.2) / 1.2
print trim_error_pct
let final_code = (v(trim_code0)[length(time)-1] gt 0.6) + 2 * (v(trim_code1)[length(time)-1] gt 0.6) + 4 * (v(trim_code2)[length(time)-1] gt 0.6) + 8 * (v(trim_code3)[length(time)-1] gt 0.6) + 16 * (v(trim_code4)[length(time)-1] gt 0.6)
print final_code

* SETTLING
* The last instant outside the 1% band, read from the whole record.
let outside = (abs(v(vout) - 1.2) gt 0.012) * time
let last_outside = vecmax(outside)
* en crosses half of VIN at 1.05 us.
let settled_at = (last_outside gt done_time) * last_outside + (last_outside le done_time) * done_time
let settle_us = 1e6 * (settled_at - 1.05u)
let done_us = 1e6 * (done_time - 1.05u)
print settle_us done_us
.endc

.end
