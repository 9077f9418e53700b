AMBRO trim kept through a load step with the clock stopped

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
sclk clk_src clk 0 trim_done clock_gate
.model clock_gate sw vt=-0.6 vh=0.05 ron=1k roff=1e12
rclk_hold clk 0 100k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* LOAD
* 120 kOhm is the 10 uA floor; the 20 mA step is started by the control block.
rload vout 0 120k
cload vout 0 100p
iload vout 0 pwl(0 0 1 0)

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
save v(vout) v(trim_done) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(xdut.rst_n)

* TRIM
stop when v(trim_done) > 0.6
tran 5n 120u 0 50n
let done_at = time[length(time)-1]
let code_at_done = (v(trim_code0)[length(time)-1] gt 0.6) + 2 * (v(trim_code1)[length(time)-1] gt 0.6) + 4 * (v(trim_code2)[length(time)-1] gt 0.6) + 8 * (v(trim_code3)[length(time)-1] gt 0.6) + 16 * (v(trim_code4)[length(time)-1] gt 0.6)

* STEP 10 UA TO 20 MA AND BACK, 1 US EDGES
let rise_at = done_at + 5u
let high_at = rise_at + 1u
let fall_at = rise_at + 11u
let low_at = fall_at + 1u
alter @iload[pwl] = [ 0 0 $&rise_at 0 $&high_at 20m $&fall_at 20m $&low_at 0 ]
delete all
let end_at = low_at + 20u
stop when time > $&end_at
resume
let end_at = time[length(time)-1]

* FIGURES
* The hold window opens 100 ns after done. $&done_at is written with six
* digits, which can round it to before the edge of trim_done.
let hold_from = done_at + 100n
meas tran step_vout_min_v min v(vout) from=$&rise_at to=$&fall_at
meas tran done_low_v min v(trim_done) from=$&hold_from to=$&end_at
meas tran reset_low_v min v(xdut.rst_n) from=$&hold_from to=$&end_at
let code_at_end = (v(trim_code0)[length(time)-1] gt 0.6) + 2 * (v(trim_code1)[length(time)-1] gt 0.6) + 4 * (v(trim_code2)[length(time)-1] gt 0.6) + 8 * (v(trim_code3)[length(time)-1] gt 0.6) + 16 * (v(trim_code4)[length(time)-1] gt 0.6)
let trim_kept = (done_low_v gt 0.6) * (reset_low_v gt 0.6) * (code_at_end eq code_at_done)
let final_from = end_at - 2u
meas tran vout_final_v avg v(vout) from=$&final_from to=$&end_at
let hold_error_pct = 100 * abs(vout_final_v - 1.2) / 1.2
print code_at_done code_at_end trim_kept hold_error_pct

* RUN COST
rusage all
.endc

.end
