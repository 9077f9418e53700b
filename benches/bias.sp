* bias start-up from the enable edge

* SUPPLY AND ENABLE
* VIN comes up before en, so the operating point is the trivial one at zero.
vin vin 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pulse(0 {vdd} 1u 100n 100n 1 2)
ren en_src en 10k
cen en 0 100f

* DEVICE UNDER TEST
xbias vin 0 en ready ip_ota ip_cmp ip_sink ip_rst ip_shu1 ip_shu2 bias

* CONSUMER DIODES
* Each output feeds a diode-connected HV NMOS over a long wire, as in ambro_analog.
vmeas ip_ota ota_d 0
xdota ota_d ota_d 0 0 sg13_hv_nmos w=2u l=2u
xdcmp ip_cmp ip_cmp 0 0 sg13_hv_nmos w=4u l=2u
xdsink ip_sink ip_sink 0 0 sg13_hv_nmos w=2u l=2u
xdrst ip_rst ip_rst 0 0 sg13_hv_nmos w=2u l=2u
xdshu1 ip_shu1 ip_shu1 0 0 sg13_hv_nmos w=2u l=2u
xdshu2 ip_shu2 ip_shu2 0 0 sg13_hv_nmos w=2u l=2u
cwota ip_ota 0 100f
cwcmp ip_cmp 0 100f
cwsink ip_sink 0 100f
cwrst ip_rst 0 100f
cwshu1 ip_shu1 0 100f
cwshu2 ip_shu2 0 100f
cready ready 0 50f

.control
save i(vmeas) v(en) v(ready) v(vin) i(vin)
tran 5n 25u
meas tran ifinal avg i(vmeas) from=22u to=25u
meas tran vsupply find v(vin) at=0.9u
let vhalf = vsupply/2
meas tran t_en when v(en)=$&vhalf rise=1

* START-UP TIME
* The last moment outside 5% of the final current. A core that never starts
* reports the whole window, so the row fails on its value, not on a gap.
let outside = abs(i(vmeas) - ifinal) gt (0.05 * ifinal)
if ifinal < 0.1u
  let outside = time ge 0
end
let start_us = (vecmax(time * outside) - t_en) * 1e6
let ibias_ua = ifinal * 1e6
print start_us ibias_ua

* READY DELAY
let high = v(ready) gt vhalf
let t_ready = vecmin(time + 1 - high)
if t_ready < 1
  let ready_us = (t_ready - t_en) * 1e6
  print ready_us
end

* SUPPLY CURRENT WITH EVERY OUTPUT LOADED
meas tran isupply avg i(vin) from=22u to=25u
let iq_ua = -isupply * 1e6
print iq_ua

* RUN COST
rusage all
.endc
.end
