* Slew enhancement of the error amplifier: boost current against steps of fb, armed against disarmed

vsupply vin 0 {vdd}
vreference ref 0 {vref}
vvout vout 0 1.2

* FB STEPS
* fb steps to ref + e for 0.5 us every 12 us, six time constants of fbs apart,
* with e = -120, -90, -60, -45, -30, -20, -15, then +15 up to +120 mV.
vfb fb 0 pwl(0 {vref}
+ 4u {vref} 4.005u {vref - 0.120} 4.5u {vref - 0.120} 4.505u {vref}
+ 16u {vref} 16.005u {vref - 0.090} 16.5u {vref - 0.090} 16.505u {vref}
+ 28u {vref} 28.005u {vref - 0.060} 28.5u {vref - 0.060} 28.505u {vref}
+ 40u {vref} 40.005u {vref - 0.045} 40.5u {vref - 0.045} 40.505u {vref}
+ 52u {vref} 52.005u {vref - 0.030} 52.5u {vref - 0.030} 52.505u {vref}
+ 64u {vref} 64.005u {vref - 0.020} 64.5u {vref - 0.020} 64.505u {vref}
+ 76u {vref} 76.005u {vref - 0.015} 76.5u {vref - 0.015} 76.505u {vref}
+ 88u {vref} 88.005u {vref + 0.015} 88.5u {vref + 0.015} 88.505u {vref}
+ 100u {vref} 100.005u {vref + 0.020} 100.5u {vref + 0.020} 100.505u {vref}
+ 112u {vref} 112.005u {vref + 0.030} 112.5u {vref + 0.030} 112.505u {vref}
+ 124u {vref} 124.005u {vref + 0.045} 124.5u {vref + 0.045} 124.505u {vref}
+ 136u {vref} 136.005u {vref + 0.060} 136.5u {vref + 0.060} 136.505u {vref}
+ 148u {vref} 148.005u {vref + 0.090} 148.5u {vref + 0.090} 148.505u {vref}
+ 160u {vref} 160.005u {vref + 0.120} 160.5u {vref + 0.120} 160.505u {vref})

* TWO AMPLIFIERS
* Both see the same fb with out held where the pass device carries 20 mA, so the
* copy in the source side does not limit. ready low keeps the second one
* disarmed, and the difference of the two output currents is the boost alone.
varmed ready_armed 0 {vdd}
vdisarmed ready_disarmed 0 0
vhold_armed out_armed 0 {gate_low}
vhold_disarmed out_disarmed 0 {gate_low}
xbias_armed vin 0 vin ready_bias_armed ip_armed ip_cmp_armed ip_sink_armed ip_rst_armed ip_shu1_armed ip_shu2_armed bias
xbias_disarmed vin 0 vin ready_bias_disarmed ip_disarmed ip_cmp_disarmed ip_sink_disarmed ip_rst_disarmed ip_shu1_disarmed ip_shu2_disarmed bias
xarmed vin 0 vin ref fb out_armed vout ip_armed ready_armed ota
xdisarmed vin 0 vin ref fb out_disarmed vout ip_disarmed ready_disarmed ota

.control
set num_threads=1
tran 5n 172u 0 50n

* Current into the gate, the error the pair sees, and the step itself.
let boost = i(vhold_armed) - i(vhold_disarmed)
let pair_error = v(fb) - v(xarmed.fbs)
let step = v(fb) - v(ref)
wrdata boost_current.txt boost pair_error step
.endc
