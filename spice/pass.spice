* Pass device

.subckt pass vin vout gate ready

xpass vout gate vin vin sg13_hv_pmos w=880u l=0.6u ng=88 ; 23 mA at VSG 1.7 V slow_cold, 0.1 uA at VSG 50 mV fast_hot
xhold gate ready vin vin sg13_hv_pmos w=2u l=0.5u ng=1 ; holds the gate at VIN until ready

* MILLER CAPACITOR
* Cc sits on the gate side of the out-gate wire, so the loop bench's break opens its path too.
xcc gate vout cap_cmim w=51.6u l=51.6u ; 4 pF, splits the gate pole from the output at small board capacitors

* WIRE LOADS
* No vss pin here, so the estimates return to VIN, which is AC ground.
Cwire_gate gate vin 60f ; gate strap along the 88 fingers
Cwire_vout vout vin 150f ; wide output bus to the pad

.ends
