* Fixed tap ratio of the divider at code 16, search idle

* SUPPLY, OUTPUT AND REFERENCE
vsupply vin 0 {vdd}
voutput vout 0 1.2
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* DIVIDER
* The sink's mirror diode gets its 0.5 uA; load low keeps the sink off.
xdivider vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 fix load ip_sink divider
isink vin ip_sink 0.5u
vload load 0 0

* TRIM MUX AT CODE 16
* Bit 4 high: s4 at VIN, every other select at 0 and its complement at VIN.
vselect_high high 0 {vdd}
vselect_low low 0 0
xmux 0 vout t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ low high low high low high low high high low fb trim_mux

* COMPARATOR, SEARCH IDLE
* The preamp is biased whenever the bias runs; the bench gives it the bias
* block's 1 uA tail.
itail vin ip_cmp 1u
vstrobe strobe 0 0
xcomparator vin 0 fix vref strobe ip_cmp above comparator

.control
save v(vout) v(fix) v(fb) v(xdivider.sink_gate)
op

* The sink must be off, or the string does not carry its own current alone.
let sink_gate_v = v(xdivider.sink_gate)
if sink_gate_v > 0.3
  echo "divider: search sink on at the operating point"
  quit 1
end

let fix_ratio = v(fix) / v(vout)
let fix_error_pct = 100 * (fix_ratio / 0.499 - 1)
let code16_ratio = v(fb) / v(vout)
print fix_ratio fix_error_pct code16_ratio

* RUN COST
rusage all
.endc

.end
