.subckt comparator vin vss inp inm strobe ip out

* REFERENCE FILTER
xcref inm vss cap_cmim w=36.5u l=36.5u ; 2 pF on vref

* PREAMP
* ip is the 1 uA tail from the bias block, and the preamp is biased whenever the
* bias runs, so its tail node stays one VSG above the inputs. A tail node let go
* to VIN after the search would couple about 0.1 pC through the input device's
* gate into the fixed tap and stand the ladder 7 mV high.
* Diode loads with a cross-coupled share of 0.7 give a gain near 15 with an
* output time constant of a few hundred ns, so the latch's kickback is gone by
* the next strobe and leaves no hysteresis.
xinp pa inp ip ip sg13_hv_pmos w=16u l=4u ; 0.56 mV sigma each
xinm pb inm ip ip sg13_hv_pmos w=16u l=4u
xdia pa pa foot vss sg13_hv_nmos w=2u l=20u ; strong inversion, low gm against the pair
xdib pb pb foot vss sg13_hv_nmos w=2u l=20u
xcra pa pb foot vss sg13_hv_nmos w=1.4u l=20u
xcrb pb pa foot vss sg13_hv_nmos w=1.4u l=20u
xfoot foot vin vss vss sg13_hv_nmos w=2u l=0.5u ; always on; its drop is part of the loads' sizing
xcpa pa vss cap_cmim w=8u l=8u ; damps the kickback
xcpb pb vss cap_cmim w=8u l=8u

* STRONGARM LATCH
xclkp clkb strobe vin vin sg13_hv_pmos w=2u l=0.5u
xclkn clkb strobe vss vss sg13_hv_nmos w=1u l=0.5u
xtail tail clkb vin vin sg13_hv_pmos w=4u l=0.5u
xsa1 x1 pa tail vin sg13_hv_pmos w=4u l=1u
xsa2 x2 pb tail vin sg13_hv_pmos w=4u l=1u
xcp1 o1 o2 x1 vin sg13_hv_pmos w=2u l=0.5u
xcp2 o2 o1 x2 vin sg13_hv_pmos w=2u l=0.5u
xcn1 o1 o2 vss vss sg13_hv_nmos w=1u l=0.5u
xcn2 o2 o1 vss vss sg13_hv_nmos w=1u l=0.5u
xrs1 o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.5u
xrs2 o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.5u
xrs3 x1 clkb vss vss sg13_hv_nmos w=0.5u l=0.5u
xrs4 x2 clkb vss vss sg13_hv_nmos w=0.5u l=0.5u

Cwire_o1 o1 vss 2f
Cwire_o2 o2 vss 2f
Cwire_x1 x1 vss 2f
Cwire_x2 x2 vss 2f

* BUFFERS
* Equal inverter loads on o1 and o2 whatever the state of the SR latch, so the
* last result does not skew the next decision.
xb1p n1 o1 vin vin sg13_hv_pmos w=1u l=0.5u
xb1n n1 o1 vss vss sg13_hv_nmos w=0.5u l=0.5u
xb2p n2 o2 vin vin sg13_hv_pmos w=1u l=0.5u
xb2n n2 o2 vss vss sg13_hv_nmos w=0.5u l=0.5u

* SR LATCH
* o1 wins when pa is below pb, that is when inp is above inm.
xs1p1 out n1 vin vin sg13_hv_pmos w=1u l=0.5u
xs1p2 out outb vin vin sg13_hv_pmos w=1u l=0.5u
xs1n1 out n1 s1 vss sg13_hv_nmos w=1u l=0.5u
xs1n2 s1 outb vss vss sg13_hv_nmos w=1u l=0.5u
xs2p1 outb n2 vin vin sg13_hv_pmos w=1u l=0.5u
xs2p2 outb out vin vin sg13_hv_pmos w=1u l=0.5u
xs2n1 outb n2 s2 vss sg13_hv_nmos w=1u l=0.5u
xs2n2 s2 out vss vss sg13_hv_nmos w=1u l=0.5u
.ends
