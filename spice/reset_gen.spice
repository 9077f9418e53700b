.subckt reset_gen vin vss vout ready ip rst_n good

* READY COMPLEMENT
xrbp readyb ready vin vin sg13_hv_pmos w=1u l=0.5u
xrbn readyb ready vss vss sg13_hv_nmos w=0.5u l=0.5u

* VOUT DETECTOR
* The bias current ip is the load of node ip. The PTAT drop on rdeg lifts the
* trip of the long detector to about 1.06 V with little spread over corners.
xdpre ip ready vin vin sg13_hv_pmos w=1u l=0.5u ; ip high while ready is low
xdet ip vout ds vss sg13_hv_nmos w=2u l=20u ; long, small spread of VGS
xrdeg ds darm vss rppd w=0.5u l=40u b=9 ; 210 kOhm
xarm1 darm ready darm2 vss sg13_hv_nmos w=2u l=0.5u
xarm2 darm2 goodb vss vss sg13_hv_nmos w=2u l=0.5u ; detector off once vout good is latched
xdinvp detn ip vin vin sg13_hv_pmos w=1u l=0.5u
xdinvn detn ip vss vss sg13_hv_nmos w=0.5u l=0.5u

* VOUT-GOOD LATCH
* NOR pair: set by detn, cleared by readyb, so only ready low asserts rst_n again.
xg1p1 g1 readyb vin vin sg13_hv_pmos w=1u l=0.5u
xg1p2 good goodb g1 vin sg13_hv_pmos w=1u l=0.5u
xg1n1 good readyb vss vss sg13_hv_nmos w=0.5u l=0.5u
xg1n2 good goodb vss vss sg13_hv_nmos w=0.5u l=0.5u
xg2p1 g2 detn vin vin sg13_hv_pmos w=1u l=0.5u
xg2p2 goodb good g2 vin sg13_hv_pmos w=1u l=0.5u
xg2n1 goodb detn vss vss sg13_hv_nmos w=0.5u l=0.5u
xg2n2 goodb good vss vss sg13_hv_nmos w=0.5u l=0.5u

* OUTPUT STAGE
* Powered from vout and pulled down from the VIN side, so rst_n stays at ground
* while vout ramps and its high level is the controller's own supply.
xop rst_n goodb vout vout sg13_hv_pmos w=2u l=0.5u
xon rst_n goodb vss vss sg13_hv_nmos w=1u l=0.5u

.ends
