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
* board capacitor's pole is dominant. cz is switched onto the gate until vout is
* good, and for at least 2.8 us after ready, so it holds the gate's level when
* the trim reads vout. It is let go at good because a start-up into a large board
* capacitor leaves the gate near ground there, and 70 pF would slow its return.
xrz gate lag vss rhigh w=0.5u l=120u b=0 ; 400 kOhm, near the gate capacitance's reactance at 60 kHz
xcz lag vin cap_cmim w=217u l=217u ; 70 pF, zero at 5.7 kHz, below the crossovers that need it

* LAG FOLLOWER
* Pulls cz up behind a gate that rises by more than a threshold, so that rz does
* not hold back the gate after a start-up into a large board capacitor or a load
* release. It is off while the gate is within a threshold of cz.
xfollow vin gate lag vss sg13_hv_nmos w=2u l=0.5u ng=1 ; 35 uA at 1.2 V of VGS, cz up by a volt in 2 us

* RELEASE DELAY
* Set at once by ready low, released through 2 MOhm and 2 pF after ready rises,
* so a restart that finds vout already good still tracks the gate's fall.
xdelay_set delay ready vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xdelay_clear delay ready delay_r vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xdelay_r delay_r vss vss rhigh w=0.5u l=600u b=0 ; 2 MOhm
xdelay_c delay vss cap_cmim w=36.7u l=36.7u ; 2 pF, 4 us, released near 2.8 us
xdelay_inv_p delay_n delay vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xdelay_inv_n delay_n delay vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* TRACK UNTIL GOOD AND DELAYED READY
xtrack_nand_pa track delay_n vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_nand_pb track good vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_nand_na track delay_n track_mid vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrack_nand_nb track_mid good vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xtrack_inv_p track_n track vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xtrack_inv_n track_n track vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* TRACKING SWITCH
* A transmission gate, because the gate node spans VIN - 0.5 V to 0.8 V. Wide, so
* that cz leaves at the gate's level and rz has no step to draw from the amplifier
* after the release: at good, slow_cold, cz trailed the falling gate by 24 mV with
* 1 um devices and by 1 mV with 8 um.
xtrack_p lag track_n gate vin sg13_hv_pmos w=8u l=0.5u ng=1 ; 8 um, cz within 1 mV of the gate at good
xtrack_n lag track gate vss sg13_hv_nmos w=8u l=0.5u ng=1

* WIRE LOADS
* The estimates return to VIN, which is AC ground.
Cwire_gate gate vin 60f ; gate strap along the 88 fingers
Cwire_vout vout vin 150f ; wide output bus to the pad

.ends
