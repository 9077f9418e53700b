AMBRO start-up and trim

.include ../spice/ambro.spice

.param load_ma=1 cboard=0

* SUPPLY AND PINS
vvin vin 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
vref ref_src 0 {vref}
rref ref_src vref 10k
* The clock starts 100 ns in. An edge in the first nanoseconds, followed by a
* step that the solver rejects, sets the time behind the Icarus co-simulation,
* which then stops with "time reversal".
.param clock_start=100n clock_half=250n
.csparam clock_start={clock_start}
.csparam clock_half={clock_half}
vclk clk_src 0 pulse(0 {vclk} {clock_start} 2n 2n {clock_half - 2n} {2 * clock_half})
rclk clk_src clk 1k
rslow slow_trim 0 10k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* LOAD
* A resistor draws nothing below ground while vout is still low. At load_ma = 0
* it is 1.2 GOhm, 1 nA.
rload vout 0 {1.2k / max(load_ma, 1e-6)}
cload vout 0 100p

* BOARD CAPACITOR
* Without the 1 nH of the loop bench: with the 100 pF on chip it rings near
* 500 MHz at every clock edge, and it plays no part in the start-up.
.if (cboard > 0)
rtrace vout board 0.2
resr board esr 20m
cext esr 0 {cboard}
.endif

* CONTROLLER EDGE CHARGE
* 0.45 pC for each clock edge at 1.2 V, drawn from vout as a 2 ns triangle on
* the clock's own edges and scaled with vout, the controller's supply. The clock
* runs through the whole record.
vedge edge 0 pulse(0 1 {clock_start} 1n 1n 0 {clock_half})
bedge vout 0 i = 0.375m * v(edge) * max(v(vout), 0)

* PIN LOADS
cdone trim_done 0 20f
ccode0 trim_code0 0 20f
ccode1 trim_code1 0 20f
ccode2 trim_code2 0 20f
ccode3 trim_code3 0 20f
ccode4 trim_code4 0 20f

.control
save v(vout) v(trim_done) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(xdut.rst_n) v(xdut.cmp_clk)

* RUN TO DONE, THEN ON TO 51 US AFTER ENABLE
* The settling row ends 50 us after en, so the record must reach past that
* instant for "within 1% for good" to mean anything, and the trimmed output is
* read there. A search that ends late still gets 5 us after done.
stop when v(trim_done) > 0.6
tran 5n 80u 0 50n
let done_at = time[length(time)-1]
delete all
let end_at = done_at + 5u
if end_at < 52.05u
  let end_at = 52.05u
end
stop when time > $&end_at
resume
let end_at = time[length(time)-1]

* SEARCH
meas tran done_time when v(trim_done)=0.6 rise=1
meas tran reset_time when v(xdut.rst_n)=0.5 rise=1
meas tran vout_at_reset_v find v(vout) at=reset_time
meas tran vout_peak_v max v(vout)
* Strobes count from the release of rst_n, so a glitch of cmp_clk while VIN
* rises is not taken for one.
meas tran strobe1_at when v(xdut.cmp_clk)=0.6 rise=1 td=$&reset_time
meas tran strobe2_at when v(xdut.cmp_clk)=0.6 rise=2 td=$&reset_time
meas tran strobe3_at when v(xdut.cmp_clk)=0.6 rise=3 td=$&reset_time
meas tran strobe4_at when v(xdut.cmp_clk)=0.6 rise=4 td=$&reset_time
meas tran strobe5_at when v(xdut.cmp_clk)=0.6 rise=5 td=$&reset_time
* vout over the 200 ns before each strobe, clear of the clock-edge dip
let before = strobe1_at - 200n
meas tran strobe1_v avg v(vout) from=$&before to=$&strobe1_at
let before = strobe2_at - 200n
meas tran strobe2_v avg v(vout) from=$&before to=$&strobe2_at
let before = strobe3_at - 200n
meas tran strobe3_v avg v(vout) from=$&before to=$&strobe3_at
let before = strobe4_at - 200n
meas tran strobe4_v avg v(vout) from=$&before to=$&strobe4_at
let before = strobe5_at - 200n
meas tran strobe5_v avg v(vout) from=$&before to=$&strobe5_at
let strobe1_error_pct = 100 * (strobe1_v - 1.2) / 1.2
let strobe2_error_pct = 100 * (strobe2_v - 1.2) / 1.2
let strobe3_error_pct = 100 * (strobe3_v - 1.2) / 1.2
let strobe4_error_pct = 100 * (strobe4_v - 1.2) / 1.2
let strobe5_error_pct = 100 * (strobe5_v - 1.2) / 1.2
print strobe1_error_pct strobe2_error_pct strobe3_error_pct strobe4_error_pct strobe5_error_pct
let pretrim_error_pct = abs(strobe1_error_pct)
print pretrim_error_pct

* RESULT
let final_from = end_at - 1u
meas tran vout_final_v avg v(vout) from=$&final_from to=$&end_at
let trim_error_pct = 100 * abs(vout_final_v - 1.2) / 1.2
print trim_error_pct
let final_code = (v(trim_code0)[length(time)-1] gt 0.6) + 2 * (v(trim_code1)[length(time)-1] gt 0.6) + 4 * (v(trim_code2)[length(time)-1] gt 0.6) + 8 * (v(trim_code3)[length(time)-1] gt 0.6) + 16 * (v(trim_code4)[length(time)-1] gt 0.6)
print final_code

* SETTLING
* The last instant outside the 1% band, read from the whole record. The 50 ns
* after each clock edge are left out: the edge charge dips vout by some 15 mV
* for a few ns at every edge, which is switching ripple rather than settling,
* and would otherwise place the last excursion at the last edge of the run.
let clock_phase = (time - clock_start) - clock_half * floor((time - clock_start) / clock_half)
let outside = (abs(v(vout) - 1.2) gt 0.012) * (clock_phase gt 50n) * time
let last_outside = vecmax(outside)
* en crosses half of VIN at 1.05 us.
let settled_at = (last_outside gt done_time) * last_outside + (last_outside le done_time) * done_time
let settle_us = 1e6 * (settled_at - 1.05u)
let done_us = 1e6 * (done_time - 1.05u)
print settle_us done_us

* RUN COST
rusage all
.endc

.end
