* Slew enhancement of the error amplifier: gate current against fb steps, out held at the 1 mA gate level

.include ../spice/bias.spice
.include ../spice/ota.spice

.param gate_drop=0.8

* SUPPLY AND BIAS
vsupply vin 0 {vdd}
xbias vin 0 vin ready ip_ota ip_cmp ip_sink ip_rst ip_shu1 ip_shu2 bias

* REFERENCE AND FB
* fb steps to ref + e for 0.5 us every 12 us, with e = -60, -45, -30, -20, -15,
* then +15, +20, +30, +45, +60 mV, so fbs has settled again before each step.
vreference ref_source 0 {vref}
rreference ref_source ref 10k
.param t1=4u t2=16u t3=28u t4=40u t5=52u t6=64u t7=76u t8=88u t9=100u t10=112u width=0.5u edge=5n
vfb fb_source 0 pwl(0 {vref}
+ {t1} {vref} {t1 + edge} {vref - 0.060} {t1 + width} {vref - 0.060} {t1 + width + edge} {vref}
+ {t2} {vref} {t2 + edge} {vref - 0.045} {t2 + width} {vref - 0.045} {t2 + width + edge} {vref}
+ {t3} {vref} {t3 + edge} {vref - 0.030} {t3 + width} {vref - 0.030} {t3 + width + edge} {vref}
+ {t4} {vref} {t4 + edge} {vref - 0.020} {t4 + width} {vref - 0.020} {t4 + width + edge} {vref}
+ {t5} {vref} {t5 + edge} {vref - 0.015} {t5 + width} {vref - 0.015} {t5 + width + edge} {vref}
+ {t6} {vref} {t6 + edge} {vref + 0.015} {t6 + width} {vref + 0.015} {t6 + width + edge} {vref}
+ {t7} {vref} {t7 + edge} {vref + 0.020} {t7 + width} {vref + 0.020} {t7 + width + edge} {vref}
+ {t8} {vref} {t8 + edge} {vref + 0.030} {t8 + width} {vref + 0.030} {t8 + width + edge} {vref}
+ {t9} {vref} {t9 + edge} {vref + 0.045} {t9 + width} {vref + 0.045} {t9 + width + edge} {vref}
+ {t10} {vref} {t10 + edge} {vref + 0.060} {t10 + width} {vref + 0.060} {t10 + width + edge} {vref})
rfb fb_source fb 1k

* OUTPUTS
* vout is held at 1.2 V; out is held where the pass device carries about 1 mA,
* and its source measures the gate current, positive into the gate.
vvout vout 0 1.2
vgate gate 0 {vdd - gate_drop}
vsense gate out 0

xdut vin 0 vin ref fb out vout ip_ota ready ota

.control
save i(vsense) v(fb) v(ref) v(xdut.fbs)
tran 5n 124u 0 10n

let end_at = time[length(time) - 1]
if end_at < 123.9u
  echo "boost: the transient stopped at $&end_at s"
  quit 1
end

* GATE CURRENT AT EACH STEP
* The level just before a step is the main path's rest current; the figure is the
* peak above it within the step.
let gate_ua = -1e6 * i(vsense)
meas tran rest_ua avg gate_ua from=3u to=3.9u
meas tran sink60 min gate_ua from=4u to=4.5u
meas tran sink45 min gate_ua from=16u to=16.5u
meas tran sink30 min gate_ua from=28u to=28.5u
meas tran sink20 min gate_ua from=40u to=40.5u
meas tran sink15 min gate_ua from=52u to=52.5u
meas tran source15 max gate_ua from=64u to=64.5u
meas tran source20 max gate_ua from=76u to=76.5u
meas tran source30 max gate_ua from=88u to=88.5u
meas tran source45 max gate_ua from=100u to=100.5u
meas tran source60 max gate_ua from=112u to=112.5u
let sink_60mv_ua = rest_ua - sink60
let sink_45mv_ua = rest_ua - sink45
let sink_30mv_ua = rest_ua - sink30
let sink_20mv_ua = rest_ua - sink20
let sink_15mv_ua = rest_ua - sink15
let source_15mv_ua = source15 - rest_ua
let source_20mv_ua = source20 - rest_ua
let source_30mv_ua = source30 - rest_ua
let source_45mv_ua = source45 - rest_ua
let source_60mv_ua = source60 - rest_ua
print rest_ua sink_15mv_ua sink_20mv_ua sink_30mv_ua sink_45mv_ua sink_60mv_ua
print source_15mv_ua source_20mv_ua source_30mv_ua source_45mv_ua source_60mv_ua

* ON AND OFF TIMES AT 60 MV
* From the step to half the peak, and from the step back to a tenth of the peak.
let sink_half = rest_ua - 0.5 * sink_60mv_ua
let sink_tenth = rest_ua - 0.1 * sink_60mv_ua
meas tran sink_on_at when gate_ua=sink_half fall=1 td=4u
meas tran sink_off_at when gate_ua=sink_tenth rise=1 td=4.3u
let sink_on_ns = 1e9 * (sink_on_at - 4u)
let sink_off_ns = 1e9 * (sink_off_at - 4.505u)
let source_half = rest_ua + 0.5 * source_60mv_ua
let source_tenth = rest_ua + 0.1 * source_60mv_ua
meas tran source_on_at when gate_ua=source_half rise=1 td=112u
meas tran source_off_at when gate_ua=source_tenth fall=1 td=112.3u
let source_on_ns = 1e9 * (source_on_at - 112u)
let source_off_ns = 1e9 * (source_off_at - 112.505u)
print sink_on_ns sink_off_ns source_on_ns source_off_ns
.endc

.end
