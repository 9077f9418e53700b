* Error amplifier with Ft&Fc path

.subckt ota vin vss en ref fb out vout ip ready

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

* INPUT CUT
* The quad's sources sit on a divider between the two follower outputs, so each
* half sees 0.25 of fb - ref and the tap carries no current.
xcut_a sr sref vss rppd w=0.5u l=11.7u b=0 ; 6.0 kOhm
xcut_b sref sfb vss rppd w=0.5u l=23.4u b=0 ; 12.0 kOhm
xcut_c sfb sf vss rppd w=0.5u l=11.7u b=0 ; 6.0 kOhm

* INPUT QUAD
* Each device sees its own input against the other input shifted up, so the current grows without a tail limit.
x1a da fb sfb sfb sg13_hv_pmos w=10u l=2u ng=1 ; about 1.5 uA, wider than the shifter for the drop on the divider
x1b fl fb sfb sfb sg13_hv_pmos w=10u l=2u ng=1
x2a db ref sref sref sg13_hv_pmos w=10u l=2u ng=1
x2b fr ref sref sref sg13_hv_pmos w=10u l=2u ng=1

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
xmyp out dl ps vin sg13_hv_pmos w=38.5u l=0.5u ng=4 ; no cascode, so out reaches VIN; 4% under x5 against the offset of the unequal drains
xrp vin ps vss rppd w=0.5u l=5.7u b=0 ; 3 kOhm, C2's current lifts the VSG of MyP by 30 mV when the load falls
xrp_l vin psl vss rppd w=0.5u l=5.7u b=0

* FT&FC COUPLING
xc1 nr vout cap_cmim w=164u l=164u ; 40 pF, bottom plate on vout, which its parasitic does not slow
xc2 ps vout cap_cmim w=164u l=164u ; 40 pF

* SUPPLY FEEDFORWARD
* Cc ties the gate to vout, so VIN ripple would need an error to move the gate with VIN.
* This branch feeds the ripple current into the fold instead; the resistor keeps the
* capacitor from loading fr above 200 kHz.
xcx cx vin cap_cmim w=103u l=103u ; 16 pF, about three times Cc
xrx fr cx vss rppd w=0.5u l=98u b=0 ; 50 kOhm
* SLEW ENHANCEMENT
* Pair on fb against fbs, which follows ref at once and fb over 2 us, so the rest
* error of the cut main path never reaches it. Until fb first comes within the
* dead zone after ready, fbs is held at ref and both outputs are off.
xrlp fb fbs vss rhigh w=0.5u l=300u b=0 ; 1 MOhm
xclp fbs vss cap_cmim w=36.7u l=36.7u ; 2 pF
xlp_hold fbs armb ref vss sg13_hv_nmos w=1u l=0.5u

* TAIL AND PAIR
xbt bt pb vin vin sg13_hv_pmos w=1.33u l=4u ng=1 ; 0.5 uA
xb1 b1 fb bt bt sg13_hv_pmos w=20u l=2u ng=1 ; weak inversion
xb2 b2 fbs bt bt sg13_hv_pmos w=20u l=2u ng=1
xb1d b1 b1 vss vss sg13_hv_nmos w=2u l=2u ng=1
xb2d b2 b2 vss vss sg13_hv_nmos w=2u l=2u ng=1
xb1c bp1 b1 vss vss sg13_hv_nmos w=2u l=2u ng=1
xbp1 bp1 bp1 vin vin sg13_hv_pmos w=2u l=2u ng=1

* DEAD ZONE
* e0 takes I1 - k I2 and f0 gives I2 - k I1, k = 1.4, so each side starts at
* nVt ln k, about 12 mV at 27 C.
xbe_p e0 bp1 vin vin sg13_hv_pmos w=2u l=2u ng=1
xbe_n e0 b2 vss vss sg13_hv_nmos w=2.5u l=2u ng=1
xbf_p f0 bp1 vin vin sg13_hv_pmos w=2.5u l=2u ng=1
xbf_n f0 b2 vss vss sg13_hv_nmos w=2u l=2u ng=1

* SINK SIDE, X8 X8 X1
xe0 e0 e0 vss vss sg13_hv_nmos w=1u l=1u ng=1
xe01 e1 e0 vss vss sg13_hv_nmos w=8u l=1u ng=1
xe1 e1 e1 vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xe12 e2 e1 vin vin sg13_hv_pmos w=16u l=0.5u ng=2
xe2 e2 e2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xe2o out e2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; up to 32 uA from the gate
xe2_hold e2 armb vss vss sg13_hv_nmos w=1u l=0.5u

* SOURCE SIDE, X8 X8 X5
* The source current passes a 1:22 copy of the pass device with its gate on out,
* so it fades as the pass current falls instead of parking the gate at VIN.
xf0 f0 f0 vin vin sg13_hv_pmos w=2u l=1u ng=1
xf01 f1 f0 vin vin sg13_hv_pmos w=16u l=1u ng=2
xf1 f1 f1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xf12 f2 f1 vss vss sg13_hv_nmos w=8u l=0.5u ng=1
xf2 f2 f2 vin vin sg13_hv_pmos w=4u l=0.5u ng=1
xf2o out f2 rq vin sg13_hv_pmos w=20u l=0.5u ng=2 ; up to 160 uA into the gate
xf2_hold f2 armed vin vin sg13_hv_pmos w=1u l=0.5u
xrq rq out vin vin sg13_hv_pmos w=40u l=0.6u ng=4

* ARMING
* sk rises once the sink side's excess falls under about 0.1 uA; with ready high
* that sets the latch.
xsk_n sk e0 vss vss sg13_hv_nmos w=1u l=1u ng=1
xsk_p sk pb vin vin sg13_hv_pmos w=1u l=16u ng=1 ; 0.1 uA
xsk_off sk en_n vss vss sg13_hv_nmos w=1u l=0.5u
xar_rst armb ready vin vin sg13_hv_pmos w=1u l=0.5u
xar_s1 armb sk ar_m vss sg13_hv_nmos w=1u l=0.5u
xar_s2 ar_m ready vss vss sg13_hv_nmos w=1u l=0.5u
xar_ip armed armb vin vin sg13_hv_pmos w=1u l=0.5u
xar_in armed armb vss vss sg13_hv_nmos w=0.5u l=0.5u
xar_kp armb armed vin vin sg13_hv_pmos w=0.5u l=4u
xar_kn armb armed vss vss sg13_hv_nmos w=0.5u l=4u
.ends
