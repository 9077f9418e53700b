* Error amplifier lines in the hand-written style, for the model bench's netlist reader

.subckt ota vin vss en ref fb out vout ip
xmyn fr da nr vss sg13_hv_nmos w=30u l=0.5u ng=6 ; 9 uA
x4b fl db nl vss sg13_hv_nmos w=30u l=0.5u ng=6
xrn nr vss vss rppd w=0.5u l=9u b=0
xc1 nr vout cap_cmim w=164u l=164u ; 40 pF
xc2 ps vout cap_cmim w=164u l=164u
.ends
