* Error amplifier lines in the style of an extracted layout, for the model bench's netlist reader

.subckt ota vin vss en ref fb out vout ip
X5 nr vout cap_cmim l=29.94u w=29.94u
X9 ps vout cap_cmim l=29.94u w=29.94u
X11 vout nr cap_cmim l=29.94u w=29.94u
X15 nr da fr vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X62 fr da nr vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.5u pre_layout=0
X63 fr db nr vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X157 vss nr vss rppd l=9u w=0.5u
Cw177 fr nr 5.30013e-15
.ends ota
