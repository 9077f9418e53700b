* Error amplifier alone: quiescent VIN current with the loop closed through a quarter-gain sense

.include ../spice/ota.spice

* SUPPLY, ENABLE AND BIAS
* The 0.5 uA reference comes from its own rail, so that VIN carries the amplifier's current alone.
vsupply vin 0 {vdd}
ren vin en 1k
vbias_rail bias_rail 0 {vdd}
ibias bias_rail ip 0.5u

* INPUTS
* fb holds the reference; ref is the inverting input and senses a quarter of out through 10 kOhm,
* so out settles near 4 x 0.6 V, where it drives the pass device at no load.
vfb fb_source 0 {vref}
rfb fb_source fb 10k
esense sense 0 out 0 0.25
rsense sense ref 10k

* OUTPUT
* The regulated output is held at 1.2 V; out carries the pass device's gate capacitance.
vvout vout 0 1.2
cgate out 0 3p

xdut vin 0 en ref fb out vout ip ota

.control
op
let iq_ua = -1e6 * i(vsupply)
let out_v = v(out)
let error_mv = 1000 * (v(ref) - v(fb))
print iq_ua out_v error_mv
.endc

.end
