AMBRO quiescent current and no-load output after trim

.include ../spice/ambro.spice

* SUPPLY AND PINS
vvin vin 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
vref ref_src 0 {vref}
rref ref_src vref 10k
* The clock starts 100 ns in. An edge in the first nanoseconds, followed by a
* step that the solver rejects, sets the time behind the Icarus co-simulation,
* which then stops with "time reversal".
vclk clk_src 0 pulse(0 {vclk} 100n 2n 2n 248n 500n)
rslow slow_trim 0 10k

* CLOCK STOPPED AFTER DONE
* The switch opens once trim_done is high, and the pin is held low through 100 kOhm.
sclk clk_src clk 0 trim_done clock_gate
.model clock_gate sw vt=-0.6 vh=0.05 ron=1k roff=1e12
rclk_hold clk 0 100k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* NO LOAD
cload vout 0 100p

* CONTROLLER EDGE CHARGE
* 0.45 pC for each full clock edge, drawn from vout, so it stops with the clock.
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
save v(vout) v(trim_done) v(clk) i(vvin)

* TRIM, THEN 200 US WITH THE CLOCK STOPPED
stop when v(trim_done) > 0.6
tran 5n 400u 0 50n
let done_at = time[length(time)-1]
delete all
let end_at = done_at + 200u
stop when time > $&end_at
resume
let end_at = time[length(time)-1]

* FIGURES
let window_from = end_at - 20u
meas tran vin_current avg i(vvin) from=$&window_from to=$&end_at
let iq_ua = -1e6 * vin_current
let final_from = end_at - 5u
meas tran vout_final_v avg v(vout) from=$&final_from to=$&end_at
let vout_error_pct = 100 * abs(vout_final_v - 1.2) / 1.2
print iq_ua vout_error_pct

* RUN COST
rusage all
.endc

.end
