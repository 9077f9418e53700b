* Ringing of vout after a tap step of a trim trial, codes set by static levels

.include ../spice/ambro_analog.spice

.param iload=1m to_code=24 sink=1

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* CODE 16, THEN TO_CODE FROM 1 US
.param bit0={floor(to_code / 1) - 2 * floor(to_code / 2)}
.param bit1={floor(to_code / 2) - 2 * floor(to_code / 4)}
.param bit2={floor(to_code / 4) - 2 * floor(to_code / 8)}
.param bit3={floor(to_code / 8) - 2 * floor(to_code / 16)}
.param bit4={floor(to_code / 16)}
vcode0 code0_source 0 pwl(0 0 0.995u 0 1u {vclk * bit0})
vcode1 code1_source 0 pwl(0 0 0.995u 0 1u {vclk * bit1})
vcode2 code2_source 0 pwl(0 0 0.995u 0 1u {vclk * bit2})
vcode3 code3_source 0 pwl(0 0 0.995u 0 1u {vclk * bit3})
vcode4 code4_source 0 pwl(0 {vclk} 0.995u {vclk} 1u {vclk * bit4})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rstrobe 0 cmp_clk 1k

* LATCH LOAD
* The operating point holds code 16 with busy low. The new code is loaded at
* 1 us by a 50 ns busy pulse, or with sink = 1 busy rises then and stays high,
* so the search sink is on as during a search.
.param busy_rest={sink > 0 ? vclk : 0}
vbusy busy_source 0 pwl(0 0 1u 0 1.005u {vclk} 1.05u {vclk} 1.055u {busy_rest})
rbusy busy_source busy 1k

xdut vin 0 vout vref vin out out code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
iload vout 0 {iload}
con_chip vout 0 100p

* OPERATING POINT
.param guess_vin={vdd} guess_ma={iload > 0.5m ? 20 : 0.01}
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(out)={guess_gate}

.control
save v(vout) v(xdut.fb)
tran 2n 5u 0 10n

let end_at = time[length(time) - 1]
if end_at < 4.99u
  echo "ring: the transient stopped at $&end_at s"
  quit 1
end

* TAP STEP AT FB, AS A SHARE OF 1.2 V
let ratio = v(xdut.fb) / v(vout)
meas tran ratio_before avg ratio from=0.5u to=0.99u
meas tran ratio_after avg ratio from=4.5u to=5u
let fb_step_mv = 1200 * (ratio_after - ratio_before)

* VOUT FROM 2 TO 4 US AFTER THE STEP
meas tran ring_high max v(vout) from=3u to=5u
meas tran ring_low min v(vout) from=3u to=5u
meas tran step_peak max v(vout) from=1u to=5u
meas tran step_dip min v(vout) from=1u to=5u
let ring_pp_mv = 1000 * (ring_high - ring_low)
let vout_span_mv = 1000 * (step_peak - step_dip)
print fb_step_mv ring_pp_mv vout_span_mv
.endc

.end
