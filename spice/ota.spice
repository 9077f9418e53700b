* Error amplifier with Ft&Fc path

.subckt ota vin vss en ref fb out vout ip

* ENABLE
xinv_p en_n en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xinv_n en_n en vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_nb ip en_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_nc nc en_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_g g en_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_pb pb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoff_pc pc en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoff_dl dl en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoff_yr yr en vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoff_yf yf en vin vin sg13_hv_pmos w=1u l=0.5u ng=1

* BIAS
xbn ip ip vss vss sg13_hv_nmos w=1.33u l=4u ng=1 ; a third of the mirrors' width, so each branch runs at 3x the bias block's 0.5 uA
xpb_sink pb ip vss vss sg13_hv_nmos w=4u l=4u ng=1
xpb pb pb vin vin sg13_hv_pmos w=4u l=4u ng=1
xnc_src nc pb vin vin sg13_hv_pmos w=2u l=4u ng=1 ; 0.75 uA
xnc nc nc vss vss sg13_hv_nmos w=1u l=10u ng=1 ; sets the fold nodes near 0.2 V
xpc_sink pc ip vss vss sg13_hv_nmos w=2u l=4u ng=1 ; 0.75 uA
xpc pc pc vin vin sg13_hv_pmos w=1u l=4u ng=1

* LEVEL SHIFTER FOR REF
* Folded flipped follower: sr sits one VSG above ref and sources whatever the quad draws.
xs13r xr ref sr sr sg13_hv_pmos w=8u l=2u ng=1
xsink_r xr ip vss vss sg13_hv_nmos w=8u l=4u ng=2 ; 3 uA, half returns through xcg_r
xcg_r yr nc xr vss sg13_hv_nmos w=4u l=1u ng=1
xload_r yr pb vin vin sg13_hv_pmos w=4u l=4u ng=1 ; 1.5 uA
xf_r sr yr vin vin sg13_hv_pmos w=4u l=1u ng=1

* LEVEL SHIFTER FOR FB
xs13f xf fb sf sf sg13_hv_pmos w=8u l=2u ng=1
xsink_f xf ip vss vss sg13_hv_nmos w=8u l=4u ng=2
xcg_f yf nc xf vss sg13_hv_nmos w=4u l=1u ng=1
xload_f yf pb vin vin sg13_hv_pmos w=4u l=4u ng=1
xf_f sf yf vin vin sg13_hv_pmos w=4u l=1u ng=1

* INPUT QUAD
* Each device sees its own input against the other input shifted up, so the current grows without a tail limit.
x1a da fb sr sr sg13_hv_pmos w=8u l=2u ng=1 ; 1.5 uA, same density as the shifter
x1b fl fb sr sr sg13_hv_pmos w=8u l=2u ng=1
x2a db ref sf sf sg13_hv_pmos w=8u l=2u ng=1
x2b fr ref sf sf sg13_hv_pmos w=8u l=2u ng=1

* RECYCLING MIRRORS
* The difference of the a-halves flows through rboost_a and rboost_b and lifts one mirror gate while it drops the other.
x3a da g sa vss sg13_hv_nmos w=5u l=0.5u ng=1 ; weak inversion, so a small gate lift gives a large current
x4a db g sb vss sg13_hv_nmos w=5u l=0.5u ng=1
xrboost_a da g vss rppd w=0.5u l=98u b=0 ; 50 kOhm, higher lifts the main-path gain above the Ft&Fc path
xrboost_b db g vss rppd w=0.5u l=98u b=0
xrdeg_a sa vss vss rppd w=0.5u l=39u b=0 ; 20 kOhm, 30 mV at 1.5 uA against the mirror's offset
xrdeg_b sb vss vss rppd w=0.5u l=39u b=0
xmyn fr da nr vss sg13_hv_nmos w=30u l=0.5u ng=6 ; 9 uA, K = 6, short for a fast gate node
x4b fl db nl vss sg13_hv_nmos w=30u l=0.5u ng=6
xrn nr vss vss rppd w=0.5u l=9u b=0 ; 4.6 kOhm, above 1/gm of MyN so most of C1's current enters it
xrn_l nl vss vss rppd w=0.5u l=9u b=0

* CASCODES
xcn_l dl nc fl vss sg13_hv_nmos w=60u l=0.5u ng=6 ; passes the boosted current
xcn_r out nc fr vss sg13_hv_nmos w=60u l=0.5u ng=6
xcp_l dl pc pl pl sg13_hv_pmos w=60u l=0.5u ng=6

* LOADS
x5 pl dl psl vin sg13_hv_pmos w=40u l=0.5u ng=4 ; 9 uA
xmyp out dl ps vin sg13_hv_pmos w=40u l=0.5u ng=4 ; no cascode, so out reaches VIN
xrp vin ps vss rppd w=0.5u l=3.8u b=0 ; 2 kOhm, kept low because C2 brings VIN ripple in here
xrp_l vin psl vss rppd w=0.5u l=3.8u b=0

* FT&FC COUPLING
xc1 nr vout cap_cmim w=164u l=164u ; 40 pF, bottom plate on vout, which its parasitic does not slow
xc2 ps vout cap_cmim w=164u l=164u ; 40 pF


.ends
