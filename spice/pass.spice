* Pass device

.subckt pass vin vss vout gate ready good

xpass vout gate vin vin sg13_hv_pmos w=880u l=0.6u ng=88 ; 23 mA at VSG 1.7 V slow_cold, 0.1 uA at VSG 50 mV fast_hot
xhold gate ready vin vin sg13_hv_pmos w=2u l=0.5u ng=1 ; holds the gate at VIN until ready

* MILLER CAPACITOR
* Cc sits on the gate side of the out-gate wire, so the loop bench's break opens its path too.
xcc gate miller cap_cmim w=51.6u l=51.6u ; 4 pF, splits the gate pole from the output at small board capacitors
xrc miller vout vss rppd w=0.5u l=5.8u b=0 ; 3 kOhm, zero near 13 MHz for the 20 mA points with small board capacitors

* GATE LAG-LEAD
* From 5 kHz up the gate sees 400 kOhm to VIN, so it stops integrating where the
* board capacitor's pole is dominant. cz is switched onto the gate until about
* 3 us after vout is good, so the amplifier never charges it through rz while
* the trim reads vout.
xrz gate lag vss rhigh w=0.5u l=120u b=0 ; 400 kOhm, near the gate capacitance's reactance at 60 kHz
xcz lag vin cap_cmim w=217u l=217u ; 70 pF, zero at 5.7 kHz, below the crossovers that need it

* RELEASE DELAY
* Set at once by good low, released through 2 MOhm and 2 pF after good rises.
xdelay_set delay good vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xdelay_clear delay good delay_r vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xdelay_r delay_r vss vss rhigh w=0.5u l=600u b=0 ; 2 MOhm
xdelay_c delay vss cap_cmim w=36.7u l=36.7u ; 2 pF, 4 us, released near 2.8 us
xtrack_inv1_p track_n delay vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_inv1_n track_n delay vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrack_inv2_p track track_n vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_inv2_n track track_n vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* TRACKING SWITCH
* A transmission gate, because the gate node spans VIN - 0.5 V to 0.8 V.
xtrack_p lag track_n gate vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_n lag track gate vss sg13_hv_nmos w=1u l=0.5u ng=1

* WIRE LOADS
* The estimates return to VIN, which is AC ground.
Cwire_gate gate vin 60f ; gate strap along the 88 fingers
Cwire_vout vout vin 150f ; wide output bus to the pad

.ends
